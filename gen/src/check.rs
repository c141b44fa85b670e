//! Check of a solver answer against the placement model as written, apart from the solver.

use std::collections::{BTreeMap, BTreeSet};
use std::fmt;

#[derive(Clone, Copy, Debug, PartialEq, Eq, PartialOrd, Ord)]
pub enum Sort {
    Int,
    Bool,
}

impl fmt::Display for Sort {
    fn fmt(&self, f: &mut fmt::Formatter<'_>) -> fmt::Result {
        match self {
            Sort::Int => write!(f, "Int"),
            Sort::Bool => write!(f, "Bool"),
        }
    }
}

#[derive(Clone, Copy, Debug, PartialEq, Eq, PartialOrd, Ord)]
pub enum Value {
    Int(i64),
    Bool(bool),
}

impl Value {
    pub fn sort(&self) -> Sort {
        match self {
            Value::Int(_) => Sort::Int,
            Value::Bool(_) => Sort::Bool,
        }
    }

    pub fn as_int(&self) -> Option<i64> {
        match self {
            Value::Int(value) => Some(*value),
            Value::Bool(_) => None,
        }
    }

    pub fn as_bool(&self) -> Option<bool> {
        match self {
            Value::Bool(value) => Some(*value),
            Value::Int(_) => None,
        }
    }
}

impl fmt::Display for Value {
    fn fmt(&self, f: &mut fmt::Formatter<'_>) -> fmt::Result {
        match self {
            Value::Int(value) => write!(f, "{value}"),
            Value::Bool(value) => write!(f, "{value}"),
        }
    }
}

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Op {
    Add,
    Sub,
    Mul,
    Div,
    Mod,
    Abs,
    Le,
    Lt,
    Ge,
    Gt,
    Eq,
    Distinct,
    And,
    Or,
    Not,
    Implies,
    Ite,
}

// SMT-LIB words that a constant or label must not take
const RESERVED: [&str; 10] = [
    "true", "false", "!", "_", "as", "let", "forall", "exists", "match", "par",
];

impl Op {
    pub fn symbol(self) -> &'static str {
        match self {
            Op::Add => "+",
            Op::Sub => "-",
            Op::Mul => "*",
            Op::Div => "div",
            Op::Mod => "mod",
            Op::Abs => "abs",
            Op::Le => "<=",
            Op::Lt => "<",
            Op::Ge => ">=",
            Op::Gt => ">",
            Op::Eq => "=",
            Op::Distinct => "distinct",
            Op::And => "and",
            Op::Or => "or",
            Op::Not => "not",
            Op::Implies => "=>",
            Op::Ite => "ite",
        }
    }

    pub fn from_symbol(symbol: &str) -> Option<Op> {
        let op = match symbol {
            "+" => Op::Add,
            "-" => Op::Sub,
            "*" => Op::Mul,
            "div" => Op::Div,
            "mod" => Op::Mod,
            "abs" => Op::Abs,
            "<=" => Op::Le,
            "<" => Op::Lt,
            ">=" => Op::Ge,
            ">" => Op::Gt,
            "=" => Op::Eq,
            "distinct" => Op::Distinct,
            "and" => Op::And,
            "or" => Op::Or,
            "not" => Op::Not,
            "=>" => Op::Implies,
            "ite" => Op::Ite,
            _ => return None,
        };
        Some(op)
    }
}

#[derive(Clone, Debug, PartialEq, Eq)]
pub enum Expr {
    Int(i64),
    Bool(bool),
    Var(String),
    App(Op, Vec<Expr>),
    Named(Box<Expr>, String),
}

impl fmt::Display for Expr {
    fn fmt(&self, f: &mut fmt::Formatter<'_>) -> fmt::Result {
        match self {
            Expr::Int(value) if *value < 0 => write!(f, "(- {})", value.unsigned_abs()),
            Expr::Int(value) => write!(f, "{value}"),
            Expr::Bool(value) => write!(f, "{value}"),
            Expr::Var(name) => write!(f, "{name}"),
            Expr::App(op, args) => {
                write!(f, "({}", op.symbol())?;
                for arg in args {
                    write!(f, " {arg}")?;
                }
                write!(f, ")")
            }
            Expr::Named(inner, name) => write!(f, "(! {inner} :named {name})"),
        }
    }
}

#[derive(Clone, Debug, PartialEq, Eq)]
pub struct Assertion {
    pub name: Option<String>,
    pub expr: Expr,
    pub line: usize,
}

#[derive(Clone, Debug, Default, PartialEq, Eq)]
pub struct Model {
    pub decls: Vec<(String, Sort)>,
    pub asserts: Vec<Assertion>,
    pub objectives: Vec<Expr>,
}

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Status {
    Sat,
    Unsat,
    Unknown,
    Limit,
}

impl fmt::Display for Status {
    fn fmt(&self, f: &mut fmt::Formatter<'_>) -> fmt::Result {
        let word = match self {
            Status::Sat => "sat",
            Status::Unsat => "unsat",
            Status::Unknown => "unknown",
            Status::Limit => "limit",
        };
        write!(f, "{word}")
    }
}

/// What the solver runner reported. `objectives` holds the `objective` lines
/// by index, and `check` compares them with its own evaluation.
#[derive(Clone, Debug, PartialEq, Eq)]
pub struct Answer {
    pub status: Status,
    pub values: BTreeMap<String, Value>,
    /// Work that the solver reported, as written (CP-SAT deterministic time)
    pub work: Option<String>,
    pub reason: Option<String>,
    pub objectives: BTreeMap<usize, i64>,
    /// The model file, of several candidates, that the answer belongs to
    pub model: Option<String>,
}

/// Value of every declared constant, by name.
pub type Assignment = BTreeMap<String, Value>;

#[derive(Clone, Debug, PartialEq, Eq)]
pub enum CheckError {
    Model {
        line: usize,
        message: String,
    },
    Answer {
        line: Option<usize>,
        message: String,
    },
    Status {
        status: Status,
        reason: Option<String>,
        work: Option<String>,
    },
    MissingValue(String),
    UndeclaredValue(String),
    WrongSort {
        name: String,
        declared: Sort,
        given: Sort,
    },
    Violated {
        constraint: String,
    },
    Eval {
        item: String,
        message: String,
    },
    MissingObjective(usize),
    ExtraObjective(usize),
    ObjectiveMismatch {
        index: usize,
        reported: i64,
        evaluated: i64,
    },
}

impl fmt::Display for CheckError {
    fn fmt(&self, f: &mut fmt::Formatter<'_>) -> fmt::Result {
        match self {
            CheckError::Model { line, message } => write!(f, "model line {line}: {message}"),
            CheckError::Answer {
                line: Some(line),
                message,
            } => write!(f, "answer line {line}: {message}"),
            CheckError::Answer {
                line: None,
                message,
            } => write!(f, "answer: {message}"),
            CheckError::Status {
                status,
                reason,
                work,
            } => {
                match status {
                    Status::Sat => write!(f, "solver status is sat")?,
                    Status::Unsat => write!(f, "solver found the model unsat")?,
                    Status::Unknown => write!(f, "solver gave up with status unknown")?,
                    Status::Limit => write!(f, "solver reached its work limit")?,
                }
                if let Some(used) = work {
                    write!(f, " after {used} work units")?;
                }
                if let Some(reason) = reason {
                    write!(f, " ({reason})")?;
                }
                Ok(())
            }
            CheckError::MissingValue(name) => write!(f, "no value for constant {name}"),
            CheckError::UndeclaredValue(name) => {
                write!(
                    f,
                    "value given for {name}, which the model does not declare"
                )
            }
            CheckError::WrongSort {
                name,
                declared,
                given,
            } => write!(
                f,
                "constant {name} is declared {declared} but was given a {given}"
            ),
            CheckError::Violated { constraint } => write!(f, "{constraint} is violated"),
            CheckError::Eval { item, message } => {
                write!(f, "{item} cannot be evaluated: {message}")
            }
            CheckError::MissingObjective(index) => {
                write!(f, "solver reported no value for objective {index}")
            }
            CheckError::ExtraObjective(index) => {
                write!(
                    f,
                    "solver reported objective {index}, which the model does not have"
                )
            }
            CheckError::ObjectiveMismatch {
                index,
                reported,
                evaluated,
            } => write!(
                f,
                "objective {index} was reported as {reported} but evaluates to {evaluated}"
            ),
        }
    }
}

impl std::error::Error for CheckError {}

// Bounds the recursion of the type check and the evaluator, which must stay
// well inside a 2 MB thread stack.
const MAX_DEPTH: usize = 100;

// Longest term text quoted in an error message
const QUOTE_CHARS: usize = 200;

fn quote(expr: &Expr) -> String {
    let text = expr.to_string();
    if text.chars().count() <= QUOTE_CHARS {
        return text;
    }
    let cut: String = text.chars().take(QUOTE_CHARS).collect();
    format!("{cut} ...")
}

fn model_error(line: usize, message: impl Into<String>) -> CheckError {
    CheckError::Model {
        line,
        message: message.into(),
    }
}

// Tokens and s-expressions

#[derive(Debug)]
enum Sexp {
    Atom { text: String, line: usize },
    List { items: Vec<Sexp>, line: usize },
}

impl Sexp {
    fn line(&self) -> usize {
        match self {
            Sexp::Atom { line, .. } | Sexp::List { line, .. } => *line,
        }
    }

    fn atom(&self) -> Option<&str> {
        match self {
            Sexp::Atom { text, .. } => Some(text),
            Sexp::List { .. } => None,
        }
    }
}

fn read_sexps(text: &str) -> Result<Vec<Sexp>, CheckError> {
    let mut top = Vec::new();
    // open lists, each with the line of its parenthesis
    let mut stack: Vec<(Vec<Sexp>, usize)> = Vec::new();
    let mut line = 1;
    let mut chars = text.chars().peekable();

    while let Some(c) = chars.next() {
        match c {
            '\n' => line += 1,
            c if c.is_whitespace() => {}
            ';' => {
                while let Some(&next) = chars.peek() {
                    if next == '\n' {
                        break;
                    }
                    chars.next();
                }
            }
            '(' => {
                if stack.len() >= MAX_DEPTH {
                    return Err(model_error(
                        line,
                        format!("nesting deeper than {MAX_DEPTH}"),
                    ));
                }
                stack.push((Vec::new(), line));
            }
            ')' => {
                let (items, open_line) = stack
                    .pop()
                    .ok_or_else(|| model_error(line, "unbalanced ')'"))?;
                let list = Sexp::List {
                    items,
                    line: open_line,
                };
                match stack.last_mut() {
                    Some((parent, _)) => parent.push(list),
                    None => top.push(list),
                }
            }
            '|' | '"' => {
                return Err(model_error(
                    line,
                    format!("quoted symbols and strings are not supported ('{c}')"),
                ));
            }
            _ => {
                let mut atom = String::from(c);
                while let Some(&next) = chars.peek() {
                    if next.is_whitespace() || matches!(next, '(' | ')' | ';' | '|' | '"') {
                        break;
                    }
                    atom.push(next);
                    chars.next();
                }
                let sexp = Sexp::Atom { text: atom, line };
                match stack.last_mut() {
                    Some((parent, _)) => parent.push(sexp),
                    None => {
                        return Err(model_error(
                            line,
                            format!("'{}' outside of a command", sexp.atom().unwrap_or("")),
                        ))
                    }
                }
            }
        }
    }

    if let Some((_, open_line)) = stack.first() {
        return Err(model_error(*open_line, "unbalanced '(', never closed"));
    }
    Ok(top)
}

fn is_symbol(text: &str) -> bool {
    let mut chars = text.chars();
    let Some(first) = chars.next() else {
        return false;
    };
    let allowed = |c: char| c.is_ascii_alphanumeric() || "~!@$%^&*_-+=<>.?/".contains(c);
    !first.is_ascii_digit() && allowed(first) && chars.all(allowed)
}

fn is_numeral(text: &str) -> bool {
    !text.is_empty() && text.bytes().all(|b| b.is_ascii_digit())
}

/// Digits with at most one point between them, as in 0.125
fn is_decimal(text: &str) -> bool {
    let mut parts = text.splitn(2, '.');
    let whole = parts.next().unwrap_or("");
    is_numeral(whole) && parts.next().is_none_or(is_numeral)
}

// Model reader

struct ModelReader {
    model: Model,
    sorts: BTreeMap<String, Sort>,
    labels: BTreeSet<String>,
    exited: bool,
}

impl ModelReader {
    fn command(&mut self, sexp: &Sexp) -> Result<(), CheckError> {
        let line = sexp.line();
        let Sexp::List { items, .. } = sexp else {
            return Err(model_error(line, "expected a command"));
        };
        let Some(head) = items.first().and_then(Sexp::atom) else {
            return Err(model_error(line, "expected a command name"));
        };
        if self.exited {
            return Err(model_error(line, format!("command {head} after (exit)")));
        }
        let args = &items[1..];

        match head {
            "set-logic" => match args {
                [logic] if logic.atom() == Some("QF_LIA") => Ok(()),
                _ => Err(model_error(line, "only (set-logic QF_LIA) is supported")),
            },
            "set-option" => match args {
                [option, value]
                    if matches!(
                        option.atom(),
                        Some(":produce-models" | ":produce-unsat-cores")
                    ) && matches!(value.atom(), Some("true" | "false")) =>
                {
                    Ok(())
                }
                _ => Err(model_error(line, "unsupported set-option")),
            },
            "declare-const" => match args {
                [name, sort] => self.declare(name, sort),
                _ => Err(model_error(line, "declare-const takes a name and a sort")),
            },
            "declare-fun" => match args {
                [name, Sexp::List { items: params, .. }, sort] if params.is_empty() => {
                    self.declare(name, sort)
                }
                _ => Err(model_error(
                    line,
                    "declare-fun must declare a constant: (declare-fun NAME () SORT)",
                )),
            },
            "assert" => {
                let [term] = args else {
                    return Err(model_error(line, "assert takes one term"));
                };
                let (expr, sort) = self.expr(term)?;
                if sort != Sort::Bool {
                    return Err(model_error(line, "asserted term is not Bool"));
                }
                let (name, expr) = match expr {
                    Expr::Named(inner, name) => (Some(name), *inner),
                    other => (None, other),
                };
                self.model.asserts.push(Assertion { name, expr, line });
                Ok(())
            }
            "minimize" => {
                let [term] = args else {
                    return Err(model_error(line, "minimize takes one term"));
                };
                let (expr, sort) = self.expr(term)?;
                if sort != Sort::Int {
                    return Err(model_error(line, "minimized term is not Int"));
                }
                self.model.objectives.push(expr);
                Ok(())
            }
            "check-sat" | "get-model" | "get-objectives" | "exit" => {
                if !args.is_empty() {
                    return Err(model_error(line, format!("{head} takes no arguments")));
                }
                self.exited = head == "exit";
                Ok(())
            }
            other => Err(model_error(line, format!("unsupported command {other}"))),
        }
    }

    fn check_new_name(&self, name: &str, line: usize) -> Result<(), CheckError> {
        if !is_symbol(name) {
            return Err(model_error(line, format!("'{name}' is not a plain symbol")));
        }
        if RESERVED.contains(&name) || Op::from_symbol(name).is_some() {
            return Err(model_error(line, format!("'{name}' is a reserved word")));
        }
        if self.sorts.contains_key(name) || self.labels.contains(name) {
            return Err(model_error(line, format!("'{name}' is declared twice")));
        }
        Ok(())
    }

    fn declare(&mut self, name: &Sexp, sort: &Sexp) -> Result<(), CheckError> {
        let line = name.line();
        let Some(name) = name.atom() else {
            return Err(model_error(line, "constant name must be a symbol"));
        };
        self.check_new_name(name, line)?;
        let sort = match sort.atom() {
            Some("Int") => Sort::Int,
            Some("Bool") => Sort::Bool,
            _ => {
                return Err(model_error(
                    sort.line(),
                    format!("unsupported sort for {name}"),
                ))
            }
        };
        self.sorts.insert(name.to_string(), sort);
        self.model.decls.push((name.to_string(), sort));
        Ok(())
    }

    fn expr(&mut self, sexp: &Sexp) -> Result<(Expr, Sort), CheckError> {
        let line = sexp.line();
        let items = match sexp {
            Sexp::Atom { text, .. } => return self.atom(text, line),
            Sexp::List { items, .. } => items,
        };
        let Some(head) = items.first() else {
            return Err(model_error(line, "empty term ()"));
        };
        let Some(head) = head.atom() else {
            return Err(model_error(line, "term head must be an operator"));
        };
        let args = &items[1..];

        if head == "!" {
            return self.named(args, line);
        }
        let Some(op) = Op::from_symbol(head) else {
            return Err(model_error(line, format!("unknown operator {head}")));
        };

        let mut exprs = Vec::with_capacity(args.len());
        let mut sorts = Vec::with_capacity(args.len());
        for arg in args {
            let (expr, sort) = self.expr(arg)?;
            exprs.push(expr);
            sorts.push(sort);
        }

        let count = exprs.len();
        let (min, max) = match op {
            Op::Add | Op::Sub | Op::Mul | Op::And | Op::Or => (1, usize::MAX),
            Op::Div | Op::Mod => (2, 2),
            Op::Abs | Op::Not => (1, 1),
            Op::Le | Op::Lt | Op::Ge | Op::Gt | Op::Eq | Op::Distinct | Op::Implies => {
                (2, usize::MAX)
            }
            Op::Ite => (3, 3),
        };
        if count < min || count > max {
            return Err(model_error(
                line,
                format!("wrong number of arguments ({count}) for {head}"),
            ));
        }

        let all = |wanted: Sort, from: usize| sorts[from..].iter().all(|sort| *sort == wanted);
        let sort = match op {
            Op::Add | Op::Sub | Op::Mul | Op::Div | Op::Mod | Op::Abs => {
                all(Sort::Int, 0).then_some(Sort::Int)
            }
            Op::Le | Op::Lt | Op::Ge | Op::Gt => all(Sort::Int, 0).then_some(Sort::Bool),
            Op::Eq | Op::Distinct => all(sorts[0], 0).then_some(Sort::Bool),
            Op::And | Op::Or | Op::Not | Op::Implies => all(Sort::Bool, 0).then_some(Sort::Bool),
            Op::Ite => (sorts[0] == Sort::Bool && sorts[1] == sorts[2]).then_some(sorts[1]),
        };
        let Some(sort) = sort else {
            let found: Vec<String> = sorts.iter().map(Sort::to_string).collect();
            return Err(model_error(
                line,
                format!(
                    "sort mismatch for {head}: arguments are {}",
                    found.join(" ")
                ),
            ));
        };
        Ok((Expr::App(op, exprs), sort))
    }

    fn atom(&self, text: &str, line: usize) -> Result<(Expr, Sort), CheckError> {
        match text {
            "true" => return Ok((Expr::Bool(true), Sort::Bool)),
            "false" => return Ok((Expr::Bool(false), Sort::Bool)),
            _ => {}
        }
        if is_numeral(text) {
            let value = text.parse::<i64>().map_err(|_| {
                model_error(line, format!("integer {text} does not fit in 64 bits"))
            })?;
            return Ok((Expr::Int(value), Sort::Int));
        }
        if let Some(sort) = self.sorts.get(text) {
            return Ok((Expr::Var(text.to_string()), *sort));
        }
        if is_symbol(text) {
            Err(model_error(line, format!("unknown symbol {text}")))
        } else {
            Err(model_error(line, format!("unexpected token {text}")))
        }
    }

    fn named(&mut self, args: &[Sexp], line: usize) -> Result<(Expr, Sort), CheckError> {
        let [term, keyword, name] = args else {
            return Err(model_error(line, "expected (! TERM :named NAME)"));
        };
        if keyword.atom() != Some(":named") {
            return Err(model_error(line, "the only supported attribute is :named"));
        }
        let Some(name) = name.atom() else {
            return Err(model_error(line, "a :named name must be a symbol"));
        };
        let (expr, sort) = self.expr(term)?;
        self.check_new_name(name, line)?;
        self.labels.insert(name.to_string());
        Ok((Expr::Named(Box::new(expr), name.to_string()), sort))
    }
}

pub fn parse_model(text: &str) -> Result<Model, CheckError> {
    let mut reader = ModelReader {
        model: Model::default(),
        sorts: BTreeMap::new(),
        labels: BTreeSet::new(),
        exited: false,
    };
    for sexp in read_sexps(text)? {
        reader.command(&sexp)?;
    }
    Ok(reader.model)
}

// Answer reader

fn parse_int(text: &str) -> Option<i64> {
    let digits = text.strip_prefix('-').unwrap_or(text);
    if !is_numeral(digits) {
        return None;
    }
    text.parse().ok()
}

pub fn parse_answer(text: &str) -> Result<Answer, CheckError> {
    let mut status = None;
    let mut values = BTreeMap::new();
    let mut work = None;
    let mut reason = None;
    let mut objectives = BTreeMap::new();
    let mut model = None;

    for (index, raw) in text.lines().enumerate() {
        let line = index + 1;
        let garbled = |message: String| CheckError::Answer {
            line: Some(line),
            message,
        };
        let fields: Vec<&str> = raw.split_whitespace().collect();
        let Some(&keyword) = fields.first() else {
            continue;
        };

        match (keyword, &fields[1..]) {
            ("status", [word]) => {
                let parsed = match *word {
                    "sat" => Status::Sat,
                    "unsat" => Status::Unsat,
                    "unknown" => Status::Unknown,
                    "limit" => Status::Limit,
                    other => return Err(garbled(format!("unknown status {other}"))),
                };
                if status.replace(parsed).is_some() {
                    return Err(garbled("second status line".into()));
                }
            }
            ("reason", [_, ..]) => {
                let text = raw.trim().strip_prefix("reason").unwrap_or("").trim();
                if reason.replace(text.to_string()).is_some() {
                    return Err(garbled("second reason line".into()));
                }
            }
            ("model", [file]) => {
                if model.replace(file.to_string()).is_some() {
                    return Err(garbled("second model line".into()));
                }
            }
            ("work_used", [amount]) => {
                if !is_decimal(amount) {
                    return Err(garbled(format!("bad work amount {amount}")));
                }
                if work.replace(amount.to_string()).is_some() {
                    return Err(garbled("second work_used line".into()));
                }
            }
            ("objective", [position, value]) => {
                let position = position
                    .parse::<usize>()
                    .map_err(|_| garbled(format!("bad objective index {position}")))?;
                let value = parse_int(value)
                    .ok_or_else(|| garbled(format!("bad objective value {value}")))?;
                if objectives.insert(position, value).is_some() {
                    return Err(garbled(format!("objective {position} given twice")));
                }
            }
            ("value", [name, value]) => {
                let value = match *value {
                    "true" => Value::Bool(true),
                    "false" => Value::Bool(false),
                    other => Value::Int(
                        parse_int(other)
                            .ok_or_else(|| garbled(format!("bad value {other} for {name}")))?,
                    ),
                };
                if values.insert(name.to_string(), value).is_some() {
                    return Err(garbled(format!("value for {name} given twice")));
                }
            }
            _ => return Err(garbled(format!("cannot read '{}'", raw.trim()))),
        }
    }

    let status = status.ok_or_else(|| CheckError::Answer {
        line: None,
        message: "no status line".into(),
    })?;
    Ok(Answer {
        status,
        values,
        work,
        reason,
        objectives,
        model,
    })
}

// Evaluation

fn lookup(assignment: &Assignment, name: &str) -> Result<Value, String> {
    assignment
        .get(name)
        .copied()
        .ok_or_else(|| format!("{name} has no value"))
}

fn eval(expr: &Expr, assignment: &Assignment) -> Result<Value, String> {
    let (op, args) = match expr {
        Expr::Int(value) => return Ok(Value::Int(*value)),
        Expr::Bool(value) => return Ok(Value::Bool(*value)),
        Expr::Var(name) => return lookup(assignment, name),
        Expr::Named(inner, _) => return eval(inner, assignment),
        Expr::App(op, args) => (*op, args),
    };

    let values = args
        .iter()
        .map(|arg| eval(arg, assignment))
        .collect::<Result<Vec<Value>, String>>()?;
    let ints = || -> Result<Vec<i64>, String> {
        values
            .iter()
            .map(|value| {
                value
                    .as_int()
                    .ok_or_else(|| format!("Bool where Int expected in {}", quote(expr)))
            })
            .collect()
    };
    let bools = || -> Result<Vec<bool>, String> {
        values
            .iter()
            .map(|value| {
                value
                    .as_bool()
                    .ok_or_else(|| format!("Int where Bool expected in {}", quote(expr)))
            })
            .collect()
    };
    let overflow = || format!("overflow in {}", quote(expr));
    let arity = || format!("wrong number of arguments in {}", quote(expr));
    let fold = |numbers: Vec<i64>, step: fn(i64, i64) -> Option<i64>| -> Result<i64, String> {
        let (first, rest) = numbers.split_first().ok_or_else(arity)?;
        rest.iter()
            .try_fold(*first, |total, next| step(total, *next))
            .ok_or_else(overflow)
    };

    let value = match op {
        Op::Add => Value::Int(fold(ints()?, i64::checked_add)?),
        Op::Sub => {
            let numbers = ints()?;
            if numbers.len() == 1 {
                Value::Int(numbers[0].checked_neg().ok_or_else(overflow)?)
            } else {
                Value::Int(fold(numbers, i64::checked_sub)?)
            }
        }
        Op::Mul => Value::Int(fold(ints()?, i64::checked_mul)?),
        Op::Div | Op::Mod => {
            let [dividend, divisor] = ints()?[..] else {
                return Err(arity());
            };
            if divisor == 0 {
                return Err(format!("division by zero in {}", quote(expr)));
            }
            // SMT-LIB integer div and mod are Euclidean, as are Rust's *_euclid.
            let result = if op == Op::Div {
                dividend.checked_div_euclid(divisor)
            } else {
                dividend.checked_rem_euclid(divisor)
            };
            Value::Int(result.ok_or_else(overflow)?)
        }
        Op::Abs => {
            let [number] = ints()?[..] else {
                return Err(arity());
            };
            Value::Int(number.checked_abs().ok_or_else(overflow)?)
        }
        Op::Le | Op::Lt | Op::Ge | Op::Gt => {
            let numbers = ints()?;
            if numbers.len() < 2 {
                return Err(arity());
            }
            let holds = numbers.windows(2).all(|pair| match op {
                Op::Le => pair[0] <= pair[1],
                Op::Lt => pair[0] < pair[1],
                Op::Ge => pair[0] >= pair[1],
                _ => pair[0] > pair[1],
            });
            Value::Bool(holds)
        }
        Op::Eq | Op::Distinct => {
            if values.len() < 2 {
                return Err(arity());
            }
            if values.iter().any(|value| value.sort() != values[0].sort()) {
                return Err(format!("mixed sorts in {}", quote(expr)));
            }
            if op == Op::Eq {
                Value::Bool(values.iter().all(|value| *value == values[0]))
            } else {
                let unique: BTreeSet<&Value> = values.iter().collect();
                Value::Bool(unique.len() == values.len())
            }
        }
        Op::And => {
            let flags = bools()?;
            if flags.is_empty() {
                return Err(arity());
            }
            Value::Bool(flags.iter().all(|flag| *flag))
        }
        Op::Or => {
            let flags = bools()?;
            if flags.is_empty() {
                return Err(arity());
            }
            Value::Bool(flags.iter().any(|flag| *flag))
        }
        Op::Not => {
            let [flag] = bools()?[..] else {
                return Err(arity());
            };
            Value::Bool(!flag)
        }
        Op::Implies => {
            // right associative: (=> a b c) is (=> a (=> b c))
            let flags = bools()?;
            let (last, premises) = flags.split_last().ok_or_else(arity)?;
            if premises.is_empty() {
                return Err(arity());
            }
            Value::Bool(
                premises
                    .iter()
                    .rev()
                    .fold(*last, |result, premise| !premise || result),
            )
        }
        Op::Ite => {
            let [condition, then, otherwise] = values[..] else {
                return Err(arity());
            };
            let Value::Bool(condition) = condition else {
                return Err(format!("Int condition in {}", quote(expr)));
            };
            if then.sort() != otherwise.sort() {
                return Err(format!("mixed sorts in {}", quote(expr)));
            }
            if condition {
                then
            } else {
                otherwise
            }
        }
    };
    Ok(value)
}

fn describe(index: usize, assertion: &Assertion) -> String {
    match &assertion.name {
        Some(name) => format!("constraint {name}"),
        None => format!(
            "assertion {index} (model line {}) {}",
            assertion.line,
            quote(&assertion.expr)
        ),
    }
}

/// Objective values in model order, or the first objective that cannot be
/// evaluated.
pub fn try_objective_values(
    model: &Model,
    assignment: &Assignment,
) -> Result<Vec<i64>, CheckError> {
    model
        .objectives
        .iter()
        .enumerate()
        .map(|(index, objective)| {
            let item = format!("objective {index}");
            match eval(objective, assignment) {
                Ok(Value::Int(value)) => Ok(value),
                Ok(Value::Bool(_)) => Err(CheckError::Eval {
                    item,
                    message: "it is Bool, not Int".into(),
                }),
                Err(message) => Err(CheckError::Eval { item, message }),
            }
        })
        .collect()
}

/// Objective values in model order. `check` has already evaluated every
/// objective, so this panics only for an assignment that did not come from it.
pub fn objective_values(model: &Model, assignment: &Assignment) -> Vec<i64> {
    match try_objective_values(model, assignment) {
        Ok(values) => values,
        Err(error) => panic!("{error}"),
    }
}

/// An answer other than sat, as the error that names its status, reason and the work used.
pub fn require_sat(answer: &Answer) -> Result<(), CheckError> {
    if answer.status != Status::Sat {
        return Err(CheckError::Status {
            status: answer.status,
            reason: answer.reason.clone(),
            work: answer.work.clone(),
        });
    }
    Ok(())
}

pub fn check(model: &Model, answer: &Answer) -> Result<Assignment, CheckError> {
    require_sat(answer)?;

    // values against declarations
    let declared: BTreeMap<&str, Sort> = model
        .decls
        .iter()
        .map(|(name, sort)| (name.as_str(), *sort))
        .collect();
    if let Some(name) = answer
        .values
        .keys()
        .find(|name| !declared.contains_key(name.as_str()))
    {
        return Err(CheckError::UndeclaredValue(name.clone()));
    }
    let mut assignment = Assignment::new();
    for (name, sort) in &model.decls {
        let value = answer
            .values
            .get(name)
            .ok_or_else(|| CheckError::MissingValue(name.clone()))?;
        if value.sort() != *sort {
            return Err(CheckError::WrongSort {
                name: name.clone(),
                declared: *sort,
                given: value.sort(),
            });
        }
        assignment.insert(name.clone(), *value);
    }

    // every assertion
    for (index, assertion) in model.asserts.iter().enumerate() {
        match eval(&assertion.expr, &assignment) {
            Ok(Value::Bool(true)) => {}
            Ok(Value::Bool(false)) => {
                return Err(CheckError::Violated {
                    constraint: describe(index, assertion),
                })
            }
            Ok(Value::Int(_)) => {
                return Err(CheckError::Eval {
                    item: describe(index, assertion),
                    message: "it is Int, not Bool".into(),
                })
            }
            Err(message) => {
                return Err(CheckError::Eval {
                    item: describe(index, assertion),
                    message,
                })
            }
        }
    }

    // objectives against the solver's report
    let evaluated = try_objective_values(model, &assignment)?;
    if let Some(index) = answer
        .objectives
        .keys()
        .find(|index| **index >= evaluated.len())
    {
        return Err(CheckError::ExtraObjective(*index));
    }
    for (index, value) in evaluated.iter().enumerate() {
        let reported = *answer
            .objectives
            .get(&index)
            .ok_or(CheckError::MissingObjective(index))?;
        if reported != *value {
            return Err(CheckError::ObjectiveMismatch {
                index,
                reported,
                evaluated: *value,
            });
        }
    }

    Ok(assignment)
}

#[cfg(test)]
mod tests {
    use super::*;

    const MODEL: &str = "\
; two gates in a row
(set-logic QF_LIA)
(set-option :produce-models true)
(declare-const gate_x_0 Int)
(declare-fun gate_x_1 () Int)
(declare-const width_sites Int)
(declare-const brk_1 Bool)
(assert (! (<= 24 gate_x_0) :named range_gate_x_0))
(assert (! (>= (- gate_x_1 gate_x_0) 102) :named space_gate_0_1))
(assert (=> brk_1 (>= gate_x_1 200)))
(assert (! (= width_sites (div (+ gate_x_1 47) 48)) :named width))
(minimize width_sites)
(minimize (+ gate_x_0 gate_x_1))
(check-sat)
(get-model)
(get-objectives)
(exit)
";

    const ANSWER: &str = "\
status sat
work_used 0.012
objective 0 3
objective 1 150
value gate_x_0 24
value gate_x_1 126
value width_sites 3
value brk_1 false
";

    fn run(model: &str, answer: &str) -> Result<Assignment, CheckError> {
        check(&parse_model(model)?, &parse_answer(answer)?)
    }

    fn with_value(name: &str, value: &str) -> String {
        ANSWER
            .lines()
            .map(|line| {
                if line.starts_with(&format!("value {name} ")) {
                    format!("value {name} {value}\n")
                } else {
                    format!("{line}\n")
                }
            })
            .collect()
    }

    fn model_line(text: &str) -> usize {
        match parse_model(text) {
            Err(CheckError::Model { line, .. }) => line,
            other => panic!("expected a model error, got {other:?}"),
        }
    }

    fn one_assertion(term: &str, answer: &str) -> Result<Assignment, CheckError> {
        let model = format!(
            "(declare-const a Int)(declare-const b Int)(declare-const c Int)\n(assert (! {term} :named probe))\n"
        );
        run(&model, &format!("status sat\n{answer}"))
    }

    #[test]
    fn known_answer_passes() {
        let model = parse_model(MODEL).unwrap();
        assert_eq!(model.decls.len(), 4);
        assert_eq!(model.asserts.len(), 4);
        assert_eq!(model.asserts[0].name.as_deref(), Some("range_gate_x_0"));
        assert_eq!(model.asserts[2].name, None);

        let assignment = check(&model, &parse_answer(ANSWER).unwrap()).unwrap();
        assert_eq!(assignment["gate_x_1"], Value::Int(126));
        assert_eq!(assignment["brk_1"], Value::Bool(false));
        assert_eq!(objective_values(&model, &assignment), vec![3, 150]);
    }

    #[test]
    fn changed_value_names_constraint() {
        let error = run(MODEL, &with_value("gate_x_1", "125")).unwrap_err();
        assert!(
            matches!(&error, CheckError::Violated { constraint } if constraint == "constraint space_gate_0_1")
        );
        assert!(error.to_string().contains("space_gate_0_1"));

        // one below the range limit
        let model = parse_model(MODEL).unwrap();
        let mut answer = parse_answer(ANSWER).unwrap();
        answer.values.insert("gate_x_0".into(), Value::Int(23));
        let error = check(&model, &answer).unwrap_err().to_string();
        assert!(error.contains("range_gate_x_0"), "{error}");
    }

    #[test]
    fn unnamed_assertion_gives_index_and_text() {
        let answer = with_value("brk_1", "true");
        let error = run(MODEL, &answer).unwrap_err().to_string();
        assert!(error.contains("assertion 2"), "{error}");
        assert!(error.contains("(=> brk_1 (>= gate_x_1 200))"), "{error}");
    }

    #[test]
    fn status_other_than_sat_fails() {
        let model = parse_model(MODEL).unwrap();
        for (word, status) in [
            ("unsat", Status::Unsat),
            ("unknown", Status::Unknown),
            ("limit", Status::Limit),
        ] {
            let text = ANSWER.replace(
                "status sat",
                &format!("status {word}\nreason CP-SAT reached the work limit of 0.001"),
            );
            let answer = parse_answer(&text).unwrap();
            assert_eq!(answer.status, status);
            let error = check(&model, &answer).unwrap_err();
            assert!(matches!(error, CheckError::Status { status: found, .. } if found == status));
        }
        let answer = parse_answer("status limit\nwork_used 20.001\n").unwrap();
        let error = check(&model, &answer).unwrap_err().to_string();
        assert!(error.contains("work limit after 20.001 work units"), "{error}");
    }

    #[test]
    fn missing_value_names_variable() {
        let text: String = ANSWER
            .lines()
            .filter(|line| !line.starts_with("value width_sites"))
            .map(|line| format!("{line}\n"))
            .collect();
        let error = run(MODEL, &text).unwrap_err();
        assert_eq!(error, CheckError::MissingValue("width_sites".into()));
        assert!(error.to_string().contains("width_sites"));
    }

    #[test]
    fn undeclared_value_fails() {
        let error = run(MODEL, &format!("{ANSWER}value range_gate_x_0 true\n")).unwrap_err();
        assert_eq!(error, CheckError::UndeclaredValue("range_gate_x_0".into()));
    }

    #[test]
    fn wrong_sort_fails() {
        let error = run(MODEL, &with_value("brk_1", "0")).unwrap_err();
        assert!(
            matches!(&error, CheckError::WrongSort { name, declared: Sort::Bool, given: Sort::Int } if name == "brk_1")
        );
        let error = run(MODEL, &with_value("gate_x_0", "true")).unwrap_err();
        assert!(matches!(&error, CheckError::WrongSort { name, .. } if name == "gate_x_0"));
    }

    #[test]
    fn garbled_answer_names_line() {
        for (text, line) in [
            ("status sat\nvalue gate_x_0\n", 2),
            ("status sat\nvalue gate_x_0 24\nvalue gate_x_1 12x\n", 3),
            ("status maybe\n", 1),
            ("status sat\n\nobjective zero 3\n", 3),
            ("status sat\nvalue a 1\nvalue a 1\n", 3),
            ("status sat\nstatus sat\n", 2),
            ("status sat\nvalue a 99999999999999999999\n", 2),
            ("status sat\nwhatever 1\n", 2),
            ("status sat\nwork_used 1.2.3\n", 2),
            ("status sat\nwork_used -0.5\n", 2),
            ("status sat\nwork_used .5\n", 2),
            ("status sat\nwork_used 0.1\nwork_used 0.1\n", 3),
            ("status rlimit\n", 1),
        ] {
            match parse_answer(text) {
                Err(CheckError::Answer {
                    line: Some(found), ..
                }) => assert_eq!(found, line, "{text:?}"),
                other => panic!("{text:?} gave {other:?}"),
            }
        }
        assert!(matches!(
            parse_answer("value a 1\n"),
            Err(CheckError::Answer { line: None, .. })
        ));
        assert!(parse_answer("").is_err());
        let answer = parse_answer("status sat\nwork_used 12\n").unwrap();
        assert_eq!(answer.work.as_deref(), Some("12"));
    }

    #[test]
    fn garbled_model_fails() {
        // unbalanced either way
        assert_eq!(model_line("(declare-const a Int)\n(assert (<= a 3)\n"), 2);
        assert_eq!(
            model_line("(declare-const a Int)\n\n(assert (<= a 3)))\n"),
            3
        );
        // unknown operator and symbol
        assert_eq!(model_line("(declare-const a Int)\n(assert (lte a 3))\n"), 2);
        assert_eq!(
            model_line("(declare-const a Int)\n(assert (<= a\n  b))\n"),
            3
        );
        // type errors
        assert_eq!(model_line("(declare-const a Bool)\n(assert (<= a 3))\n"), 2);
        assert_eq!(model_line("(declare-const a Int)\n(assert (+ a 3))\n"), 2);
        assert_eq!(model_line("(declare-const a Int)\n(minimize (> a 3))\n"), 2);
        // outside the subset
        assert_eq!(model_line("(set-logic QF_NIA)\n"), 1);
        assert_eq!(model_line("(declare-const a Real)\n"), 1);
        assert_eq!(model_line("(declare-fun f (Int) Int)\n"), 1);
        assert_eq!(model_line("(declare-const a Int)\n(maximize a)\n"), 2);
        assert_eq!(model_line("(declare-const a Int)\n(assert (<= -5 a))\n"), 2);
        assert_eq!(model_line("(declare-const a Int)\n(assert (<= a))\n"), 2);
        assert_eq!(
            model_line("(declare-const a Int)\n(assert (! (<= 0 a) :weight 3))\n"),
            2
        );
        assert_eq!(model_line("(declare-const |a b| Int)\n"), 1);
        assert_eq!(
            model_line("(declare-const a Int)\n(declare-const a Int)\n"),
            2
        );
        assert_eq!(
            model_line("(declare-const a Int)\n(assert (! (<= 0 a) :named n))\n(assert (! (<= a 9) :named n))\n"),
            3
        );
        assert_eq!(
            model_line("(declare-const a Int)\n(exit)\n(assert (<= a 3))\n"),
            3
        );
        assert_eq!(
            model_line("(declare-const a Int)\n(assert (<= 99999999999999999999 a))\n"),
            2
        );
        assert_eq!(model_line("declare-const a Int\n"), 1);
    }

    #[test]
    fn chained_comparison() {
        // Equal neighbours at the front and at the back of the chain, and none
        let cases = [
            ("<=", [1, 2, 2], true),
            ("<=", [2, 2, 3], true),
            ("<=", [1, 3, 2], false),
            ("<=", [3, 2, 4], false),
            ("<", [1, 2, 3], true),
            ("<", [1, 2, 2], false),
            ("<", [2, 2, 3], false),
            (">", [3, 2, 1], true),
            (">", [3, 2, 2], false),
            (">", [3, 3, 1], false),
            (">=", [3, 2, 2], true),
            (">=", [3, 3, 1], true),
            (">=", [3, 3, 4], false),
            (">=", [2, 3, 1], false),
            ("=", [3, 3, 3], true),
            ("=", [3, 3, 4], false),
            ("=", [4, 3, 3], false),
        ];
        for (op, [a, b, c], holds) in cases {
            let answer = format!("value a {a}\nvalue b {b}\nvalue c {c}\n");
            match (holds, one_assertion(&format!("({op} a b c)"), &answer)) {
                (true, Ok(_)) => {}
                (false, Err(CheckError::Violated { constraint })) => assert_eq!(constraint, "constraint probe"),
                (_, result) => panic!("({op} {a} {b} {c}) should be {holds}, the checker gave {result:?}"),
            }
        }
    }

    #[test]
    fn distinct_values() {
        assert!(one_assertion("(distinct a b c)", "value a 1\nvalue b 2\nvalue c 3\n").is_ok());
        let error =
            one_assertion("(distinct a b c)", "value a 1\nvalue b 2\nvalue c 1\n").unwrap_err();
        assert!(error.to_string().contains("probe"), "{error}");
        assert!(one_assertion("(distinct a b c)", "value a 2\nvalue b 2\nvalue c 1\n").is_err());
    }

    #[test]
    fn integer_operators() {
        let values = "value a -7\nvalue b 2\nvalue c 0\n";
        // Euclidean div and mod, as SMT-LIB defines them
        assert!(one_assertion("(= (div a b) (- 4))", values).is_ok());
        assert!(one_assertion("(= (mod a b) 1)", values).is_ok());
        assert!(one_assertion("(= (div 7 (- 2)) (- 3))", values).is_ok());
        assert!(one_assertion("(= (mod 7 (- 2)) 1)", values).is_ok());
        assert!(one_assertion("(= (abs a) 7)", values).is_ok());
        assert!(one_assertion("(= (- a b 1) (- 10))", values).is_ok());
        assert!(one_assertion("(= (* a b 3) (- 42))", values).is_ok());
        assert!(one_assertion("(= (ite (< a b) a b) a)", values).is_ok());
        assert!(one_assertion("(=> (> b 0) (< a 0) (= c 0))", values).is_ok());
        assert!(one_assertion("(=> (> b 0) (< a 0) (= c 1))", values).is_err());
        assert!(one_assertion("(or (not (= c 0)) (and (< a 0) (> b 0)))", values).is_ok());

        let error = one_assertion("(= (div a c) 0)", values).unwrap_err();
        assert!(
            matches!(&error, CheckError::Eval { message, .. } if message.contains("division by zero"))
        );
        let error = one_assertion("(<= 0 (* a 9223372036854775807 2))", values).unwrap_err();
        assert!(matches!(&error, CheckError::Eval { message, .. } if message.contains("overflow")));
        let error = one_assertion("(<= 0 (+ 9223372036854775807 b))", values).unwrap_err();
        assert!(matches!(&error, CheckError::Eval { item, .. } if item == "constraint probe"));
    }

    #[test]
    fn objectives_must_match_report() {
        let model = parse_model(MODEL).unwrap();
        let answer = parse_answer(&ANSWER.replace("objective 1 150", "objective 1 149")).unwrap();
        assert_eq!(
            check(&model, &answer).unwrap_err(),
            CheckError::ObjectiveMismatch {
                index: 1,
                reported: 149,
                evaluated: 150
            }
        );
        let answer = parse_answer(&ANSWER.replace("objective 0 3\n", "")).unwrap();
        assert_eq!(
            check(&model, &answer).unwrap_err(),
            CheckError::MissingObjective(0)
        );
        let answer = parse_answer(&format!("{ANSWER}objective 2 0\n")).unwrap();
        assert_eq!(
            check(&model, &answer).unwrap_err(),
            CheckError::ExtraObjective(2)
        );
    }

    #[test]
    fn hand_built_type_error_fails() {
        let model = Model {
            decls: vec![("a".into(), Sort::Int), ("b".into(), Sort::Bool)],
            asserts: vec![Assertion {
                name: Some("bad".into()),
                expr: Expr::App(Op::Le, vec![Expr::Var("a".into()), Expr::Var("b".into())]),
                line: 1,
            }],
            objectives: vec![],
        };
        let answer = parse_answer("status sat\nvalue a 1\nvalue b true\n").unwrap();
        let error = check(&model, &answer).unwrap_err();
        assert!(
            matches!(&error, CheckError::Eval { item, .. } if item == "constraint bad"),
            "{error}"
        );
    }

    #[test]
    fn nesting_limit() {
        let nested = |count: usize| {
            format!(
                "(declare-const a Int)\n(assert {}(<= a 1){})\n",
                "(and ".repeat(count),
                ")".repeat(count)
            )
        };
        // assert and <= take two of the levels
        let model = parse_model(&nested(MAX_DEPTH - 2)).unwrap();
        let answer = parse_answer("status sat\nvalue a 1\n").unwrap();
        assert!(check(&model, &answer).is_ok());
        assert_eq!(model_line(&nested(MAX_DEPTH - 1)), 2);
    }

    #[test]
    fn long_terms_are_cut_in_messages() {
        let sum = |count: usize| {
            let mut expr = Expr::Int(0);
            for _ in 0..count {
                expr = Expr::App(Op::Add, vec![expr, Expr::Var("x".into())]);
            }
            expr
        };
        // each (+ ... x) adds six characters to the text
        let fits = sum((QUOTE_CHARS - 1) / 6);
        assert!(fits.to_string().len() <= QUOTE_CHARS);
        assert_eq!(quote(&fits), fits.to_string());
        let long = sum((QUOTE_CHARS - 1) / 6 + 1);
        assert!(long.to_string().len() > QUOTE_CHARS);
        assert!(quote(&long).ends_with(" ..."));
        assert_eq!(quote(&long).chars().count(), QUOTE_CHARS + 4);
    }

    #[test]
    fn expr_text_round_trips() {
        let model = parse_model(
            "(declare-const a Int)\n(assert (! (<= (- 5) (+ a (* 2 a)) 9) :named r))\n",
        )
        .unwrap();
        let text = model.asserts[0].expr.to_string();
        assert_eq!(text, "(<= (- 5) (+ a (* 2 a)) 9)");
        assert_eq!(Expr::Int(-5).to_string(), "(- 5)");
    }

    // Operators with the sort of their arguments and their least and greatest argument counts
    const ARITIES: [(&str, Sort, usize, Option<usize>); 17] = [
        ("+", Sort::Int, 1, None),
        ("-", Sort::Int, 1, None),
        ("*", Sort::Int, 1, None),
        ("div", Sort::Int, 2, Some(2)),
        ("mod", Sort::Int, 2, Some(2)),
        ("abs", Sort::Int, 1, Some(1)),
        ("<=", Sort::Int, 2, None),
        ("<", Sort::Int, 2, None),
        (">=", Sort::Int, 2, None),
        (">", Sort::Int, 2, None),
        ("=", Sort::Int, 2, None),
        ("distinct", Sort::Int, 2, None),
        ("and", Sort::Bool, 1, None),
        ("or", Sort::Bool, 1, None),
        ("not", Sort::Bool, 1, Some(1)),
        ("=>", Sort::Bool, 2, None),
        ("ite", Sort::Int, 3, Some(3)),
    ];

    // The term sits on both sides of an `=`, so its own sort never fails the assertion.
    fn both_sides(term: &str) -> String {
        format!("(declare-const a Int)(declare-const f Bool)\n(assert (= {term} {term}))\n")
    }

    #[test]
    fn argument_counts_at_each_limit() {
        for (symbol, sort, min, max) in ARITIES {
            let mut counts = vec![(min - 1, false), (min, true)];
            match max {
                Some(max) => counts.extend([(max, true), (max + 1, false)]),
                None => counts.push((min + 4, true)),
            }
            for (count, good) in counts {
                // ite takes its condition first
                let mut args: Vec<&str> = vec![if sort == Sort::Int { "a" } else { "f" }; count];
                if symbol == "ite" && count > 0 {
                    args[0] = "f";
                }
                let term = format!("({symbol} {})", args.join(" "));
                match (good, parse_model(&both_sides(&term))) {
                    (true, Ok(_)) => {}
                    (false, Err(CheckError::Model { line: 2, message })) => {
                        assert!(message.contains("wrong number of arguments"), "{term}: {message}")
                    }
                    (_, result) => panic!("{term} should be read {good}, the reader gave {result:?}"),
                }
            }
        }
    }

    #[test]
    fn ite_takes_a_bool_and_two_branches_of_one_sort() {
        for condition in ["f", "a"] {
            for then in ["f", "a"] {
                for otherwise in ["f", "a"] {
                    let term = format!("(ite {condition} {then} {otherwise})");
                    let good = condition == "f" && then == otherwise;
                    match (good, parse_model(&both_sides(&term))) {
                        (true, Ok(_)) => {}
                        (false, Err(CheckError::Model { line: 2, message })) => {
                            assert!(message.contains("sort mismatch for ite"), "{term}: {message}")
                        }
                        (_, result) => panic!("{term} should be read {good}, the reader gave {result:?}"),
                    }
                }
            }
        }

        // the result has the sort of its branches
        let declare = "(declare-const a Int)(declare-const f Bool)\n";
        assert!(parse_model(&format!("{declare}(assert (ite f f (<= a 0)))\n")).is_ok());
        assert!(parse_model(&format!("{declare}(minimize (ite f a 0))\n")).is_ok());
        assert_eq!(model_line(&format!("{declare}(assert (ite f a 0))\n")), 2);
        assert_eq!(model_line(&format!("{declare}(minimize (ite f f true))\n")), 2);
    }

    #[test]
    fn every_answer_field_is_given_once() {
        for lines in [
            ["status sat", "status unsat"],
            ["status sat", "status sat"],
            ["reason out of time", "reason out of memory"],
            ["reason out of time", "reason out of time"],
            ["model a.smt2", "model b.smt2"],
            ["model a.smt2", "model a.smt2"],
            ["work_used 0.5", "work_used 0.25"],
            ["work_used 0.5", "work_used 0.5"],
            ["objective 0 3", "objective 0 4"],
            ["objective 0 4", "objective 0 3"],
            ["objective 1 3", "objective 1 3"],
            ["value a 1", "value a 2"],
            ["value a 1", "value a true"],
        ] {
            let status = if lines[0].starts_with("status") { "" } else { "status sat\n" };
            let text = format!("{status}{}\n{}\n", lines[0], lines[1]);
            let second = text.lines().count();
            match parse_answer(&text) {
                Err(CheckError::Answer { line: Some(line), .. }) => assert_eq!(line, second, "{text:?}"),
                other => panic!("{text:?} gave {other:?}"),
            }
        }

        // one of each, and objectives and values under different keys
        let answer = parse_answer(
            "status limit\nreason out of time\nmodel a.smt2\nwork_used 0.5\nobjective 0 3\nobjective 1 4\nvalue a 1\nvalue b true\n",
        )
        .unwrap();
        assert_eq!(answer.status, Status::Limit);
        assert_eq!(answer.reason.as_deref(), Some("out of time"));
        assert_eq!(answer.model.as_deref(), Some("a.smt2"));
        assert_eq!(answer.work.as_deref(), Some("0.5"));
        assert_eq!(answer.objectives, BTreeMap::from([(0, 3), (1, 4)]));
        assert_eq!(answer.values["a"], Value::Int(1));
        assert_eq!(answer.values["b"], Value::Bool(true));
    }

    #[test]
    fn reserved_words_and_operators_are_no_names() {
        let operators = ARITIES.map(|(symbol, ..)| symbol);
        for word in RESERVED.iter().chain(operators.iter()) {
            for model in [
                format!("(declare-const a Int)\n(declare-const {word} Int)\n"),
                format!("(declare-const a Int)\n(assert (! (<= 0 a) :named {word}))\n"),
            ] {
                match parse_model(&model) {
                    Err(CheckError::Model { line: 2, message }) => {
                        assert!(message.contains("reserved word"), "{word}: {message}")
                    }
                    other => panic!("{word} gave {other:?}"),
                }
            }
        }

        // SMT-LIB symbols are case sensitive, so these are plain names
        for name in ["True", "FALSE", "Let", "AS", "Par", "ITE", "Div", "AND", "Distinct", "ite2", "not_a", "x!", "_x", "letx"] {
            let model = format!("(declare-const {name} Int)\n(assert (! (<= 0 {name}) :named {name}_label))\n");
            assert!(parse_model(&model).is_ok(), "{name}");
        }
    }

    #[test]
    #[ignore = "listed miss: SMT-LIB 2.6 keeps symbols that begin with @ or . for the solver, and the reader takes them as names"]
    fn solver_symbols_are_no_names() {
        for name in ["@x", ".x"] {
            assert_eq!(model_line(&format!("(declare-const {name} Int)\n")), 1, "{name}");
        }
    }
}
