pub mod expr;
pub mod check;
