use std::collections::BTreeMap;
use std::fmt::Write;
use std::ops::{Add, Sub};

/// A linear expression over integer model variables, in grid units.
#[derive(Debug, Clone, PartialEq, Default)]
pub struct Lin {
    pub constant: i64,
    pub terms: BTreeMap<String, i64>,
}

impl Lin {
    pub fn constant(value: i64) -> Lin {
        Lin { constant: value, terms: BTreeMap::new() }
    }

    pub fn var(name: &str) -> Lin {
        let mut terms = BTreeMap::new();
        terms.insert(name.to_string(), 1);
        Lin { constant: 0, terms }
    }

    pub fn scaled(&self, factor: i64) -> Lin {
        Lin {
            constant: self.constant * factor,
            terms: self.terms.iter().map(|(k, v)| (k.clone(), v * factor)).filter(|(_, v)| *v != 0).collect(),
        }
    }

    pub fn plus(&self, value: i64) -> Lin {
        let mut out = self.clone();
        out.constant += value;
        out
    }

    pub fn smt(&self) -> String {
        let mut parts = Vec::new();
        for (name, coef) in &self.terms {
            match *coef {
                1 => parts.push(name.clone()),
                c if c < 0 => parts.push(format!("(* (- {}) {name})", -c)),
                c => parts.push(format!("(* {c} {name})")),
            }
        }
        if self.constant != 0 || parts.is_empty() {
            parts.push(number(self.constant));
        }
        if parts.len() == 1 {
            parts.pop().unwrap()
        } else {
            let mut text = String::from("(+");
            for part in parts {
                write!(text, " {part}").unwrap();
            }
            text.push(')');
            text
        }
    }

    pub fn eval(&self, values: &BTreeMap<String, i64>) -> Result<i64, String> {
        let mut total = self.constant;
        for (name, coef) in &self.terms {
            let value = values.get(name).ok_or_else(|| format!("no value for {name}"))?;
            total += coef * value;
        }
        Ok(total)
    }
}

pub fn number(value: i64) -> String {
    if value < 0 {
        format!("(- {})", -value)
    } else {
        value.to_string()
    }
}

impl Add for &Lin {
    type Output = Lin;
    fn add(self, other: &Lin) -> Lin {
        let mut out = self.clone();
        out.constant += other.constant;
        for (name, coef) in &other.terms {
            *out.terms.entry(name.clone()).or_insert(0) += coef;
        }
        out.terms.retain(|_, v| *v != 0);
        out
    }
}

impl Sub for &Lin {
    type Output = Lin;
    fn sub(self, other: &Lin) -> Lin {
        self + &other.scaled(-1)
    }
}

/// A rectangle whose edges are linear expressions.
#[derive(Debug, Clone)]
pub struct Rect {
    pub x0: Lin,
    pub y0: Lin,
    pub x1: Lin,
    pub y1: Lin,
}

impl Rect {
    pub fn new(x0: Lin, y0: Lin, x1: Lin, y1: Lin) -> Rect {
        Rect { x0, y0, x1, y1 }
    }

    pub fn fixed(x0: i64, y0: i64, x1: i64, y1: i64) -> Rect {
        Rect::new(Lin::constant(x0), Lin::constant(y0), Lin::constant(x1), Lin::constant(y1))
    }

    pub fn eval(&self, values: &BTreeMap<String, i64>) -> Result<[i64; 4], String> {
        Ok([self.x0.eval(values)?, self.y0.eval(values)?, self.x1.eval(values)?, self.y1.eval(values)?])
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn writes_and_evaluates() {
        let a = Lin::var("gate_x_0").scaled(2).plus(-5);
        let b = &Lin::var("sites").scaled(96) - &a;
        assert_eq!(a.smt(), "(+ (* 2 gate_x_0) (- 5))");
        assert_eq!(b.smt(), "(+ (* (- 2) gate_x_0) (* 96 sites) 5)");
        let mut values = BTreeMap::new();
        values.insert("gate_x_0".to_string(), 10);
        values.insert("sites".to_string(), 3);
        assert_eq!(b.eval(&values).unwrap(), 96 * 3 - 15);
        values.remove("sites");
        assert!(b.eval(&values).is_err());
    }
}
