//! One-line expressions (Basic Gates, section Complex Gates in Microwind), their CMOS networks and gate order.
//!
//! Series nodes where exactly two devices meet are named n1, n2 (NMOS) and p1, p2 (PMOS), and nodes next to a
//! parallel group nj1, pj1. `contacted` relies on these names to leave plain series nodes bare, so the parser
//! refuses them as user names, with VDD, VSS and OUT_n. Names compare without case, as netlists do.

use serde::{Deserialize, Serialize};
use std::collections::HashMap;
use std::fmt;

/// Positive supply net name.
pub const VDD: &str = "VDD";
/// Ground net name.
pub const VSS: &str = "VSS";
/// Default bound on the number of search states [`order`] may evaluate.
pub const DEFAULT_SEARCH_LIMIT: usize = 1_000_000;

// Data types

/// AND/OR tree over inputs. Nested same-operator children are flattened by
/// [`parse`] (`A&(B&C)` is `And[A,B,C]`), and one-child groups are removed.
#[derive(Debug, Clone, PartialEq, Eq, Serialize, Deserialize)]
pub enum Node {
    Input(String),
    And(Vec<Node>),
    Or(Vec<Node>),
}

/// A parsed `OUT=EXPR;` line. `inverted` is true for `OUT=~(...)`.
#[derive(Debug, Clone, PartialEq, Eq, Serialize, Deserialize)]
pub struct Expression {
    pub output: String,
    pub inverted: bool,
    pub tree: Node,
}

#[derive(Debug, Clone, Copy, PartialEq, Eq, Hash, PartialOrd, Ord, Serialize, Deserialize)]
pub enum Kind {
    N,
    P,
}

/// One MOSFET. NMOS: drain towards the output, source towards VSS.
/// PMOS: source towards VDD, drain towards the output.
#[derive(Debug, Clone, PartialEq, Eq, Serialize, Deserialize)]
pub struct Device {
    pub name: String,
    pub kind: Kind,
    pub gate: String,
    pub source: String,
    pub drain: String,
}

#[derive(Debug, Clone, PartialEq, Eq, Serialize, Deserialize)]
pub struct Network {
    /// All NMOS devices (MN0, MN1, ...) then all PMOS devices (MP0, ...).
    pub devices: Vec<Device>,
    /// External inputs in order of first appearance in the expression.
    pub inputs: Vec<String>,
    pub output: String,
    /// Internal nets: `OUT_n` first (non-inverted expressions only), then the
    /// NMOS series nodes, then the PMOS series nodes, in creation order.
    pub internal: Vec<String>,
}

/// One diffusion run: gate columns left to right, and the diffusion nets left
/// of the first gate, between gates and right of the last gate
/// (`gates.len() + 1` entries per side).
#[derive(Debug, Clone, PartialEq, Eq, Serialize, Deserialize)]
pub struct Run {
    pub gates: Vec<String>,
    pub n_nodes: Vec<String>,
    pub p_nodes: Vec<String>,
}

/// Runs left to right; between two runs there is a diffusion break.
#[derive(Debug, Clone, PartialEq, Eq, Serialize, Deserialize)]
pub struct Layout {
    pub runs: Vec<Run>,
}

impl Layout {
    /// All gate signals, left to right over all runs.
    pub fn gate_sequence(&self) -> Vec<String> {
        self.runs.iter().flat_map(|r| r.gates.iter().cloned()).collect()
    }
}

// Errors

/// Errors of [`parse`], [`order`] and [`validate_layout`]. Columns are 1-based
/// character columns of the input line (0 = not known, not printed).
#[derive(Debug, Clone, PartialEq, Eq)]
pub enum ExprError {
    /// The line has no `=`.
    NoEquals,
    /// Nothing before `=`.
    MissingOutput { col: usize },
    /// The line does not end with `;` (`col` is just after the last character).
    NoSemicolon { col: usize },
    /// Something other than whitespace follows the `;`.
    TextAfterSemicolon { col: usize },
    /// A character that is neither part of a name nor an operator.
    UnknownChar { col: usize, ch: char },
    /// A name that starts with a digit.
    BadName { col: usize, text: String },
    /// A `)` with no `(` before it.
    UnmatchedClose { col: usize },
    /// A `(` that is never closed.
    UnclosedOpen { col: usize },
    /// Nothing between `=` (or `=~`) and `;`.
    EmptyRight { col: usize },
    /// `~` somewhere other than right after `=`.
    MisplacedNot { col: usize },
    /// `~` right after `=` but not followed by one name or one parenthesized
    /// group covering the whole right side (e.g. `Y=~A&B;`).
    NotScope { col: usize },
    /// Syntax error: a token that cannot appear here.
    Unexpected { col: usize, found: String, expected: &'static str },
    /// An input named like the output.
    InputIsOutput { name: String, col: usize },
    /// An input written twice with different case (`a` and `A`): netlists compare names without case,
    /// so the two would be one net under two spellings.
    InputSpelling { name: String, first: String, first_col: usize, col: usize },
    /// A name reserved for supplies or internal nets.
    ReservedName { name: String, col: usize, why: &'static str },
    /// The network does not have the shape [`order`] needs.
    BadNetwork(String),
    /// The exhaustive gate-order search hit its bound; no answer is given.
    SearchLimit { limit: usize },
    /// [`validate_layout`] found a mismatch.
    BadLayout(String),
}

struct At(usize);
impl fmt::Display for At {
    fn fmt(&self, f: &mut fmt::Formatter<'_>) -> fmt::Result {
        if self.0 > 0 {
            write!(f, "column {}: ", self.0)
        } else {
            Ok(())
        }
    }
}

fn char_hint(ch: char) -> &'static str {
    match ch {
        '!' => " (NOT is written `~` and is allowed only right after `=`)",
        '+' => " (OR is written `|`)",
        '*' | '.' => " (AND is written `&`)",
        '^' => " (XOR is not supported)",
        _ => "",
    }
}

impl fmt::Display for ExprError {
    fn fmt(&self, f: &mut fmt::Formatter<'_>) -> fmt::Result {
        use ExprError::*;
        match self {
            NoEquals => write!(f, "no `=`: expected `OUT=EXPR;`, e.g. `Y=~(A&B);`"),
            MissingOutput { col } => write!(f, "{}no output name before `=`", At(*col)),
            NoSemicolon { col } => write!(f, "{}missing `;` at the end of the expression", At(*col)),
            TextAfterSemicolon { col } => {
                write!(f, "{}text after `;` (the expression ends at the first `;`)", At(*col))
            }
            UnknownChar { col, ch } => write!(
                f,
                "{}unknown character or operator `{}`{}; allowed are names, `&`, `|`, `(`, `)` and `~` right after `=`",
                At(*col),
                ch,
                char_hint(*ch)
            ),
            BadName { col, text } => write!(
                f,
                "{}`{}` is not a valid name (names match [A-Za-z_][A-Za-z0-9_]*)",
                At(*col),
                text
            ),
            UnmatchedClose { col } => {
                write!(f, "{}unbalanced parentheses: `)` without a matching `(`", At(*col))
            }
            UnclosedOpen { col } => write!(f, "{}unbalanced parentheses: `(` is never closed", At(*col)),
            EmptyRight { col } => write!(f, "{}empty right side: no expression before `;`", At(*col)),
            MisplacedNot { col } => write!(
                f,
                "{}`~` is only allowed right after `=`, where it negates the whole right side",
                At(*col)
            ),
            NotScope { col } => write!(
                f,
                "{}`~` negates the whole right side, so it must be followed by one name or one parenthesized group, e.g. `Y=~(A&B);`",
                At(*col)
            ),
            Unexpected { col, found, expected } => {
                write!(f, "{}expected {}, found {}", At(*col), expected, found)
            }
            InputIsOutput { name, col } => {
                write!(f, "{}input `{}` has the same name as the output", At(*col), name)
            }
            InputSpelling { name, first, first_col, col } => write!(
                f,
                "{}input `{}` is spelt `{}` at column {}; names compare without case, so write each input one way",
                At(*col),
                name,
                first,
                first_col
            ),
            ReservedName { name, col, why } => {
                write!(f, "{}name `{}` is reserved ({})", At(*col), name, why)
            }
            BadNetwork(msg) => write!(f, "network cannot be ordered: {}", msg),
            SearchLimit { limit } => write!(
                f,
                "gate-order search exceeded its bound of {} states; no ordering returned",
                limit
            ),
            BadLayout(msg) => write!(f, "invalid layout: {}", msg),
        }
    }
}

impl std::error::Error for ExprError {}

// Display (prints back the one-line syntax)

impl fmt::Display for Node {
    fn fmt(&self, f: &mut fmt::Formatter<'_>) -> fmt::Result {
        let (items, op) = match self {
            Node::Input(n) => return f.write_str(n),
            Node::And(v) => (v, "&"),
            Node::Or(v) => (v, "|"),
        };
        for (i, c) in items.iter().enumerate() {
            if i > 0 {
                f.write_str(op)?;
            }
            match c {
                Node::Input(_) => write!(f, "{}", c)?,
                _ => write!(f, "({})", c)?,
            }
        }
        Ok(())
    }
}

impl fmt::Display for Expression {
    fn fmt(&self, f: &mut fmt::Formatter<'_>) -> fmt::Result {
        match (&self.tree, self.inverted) {
            (Node::Input(_), true) => write!(f, "{}=~{};", self.output, self.tree),
            (_, true) => write!(f, "{}=~({});", self.output, self.tree),
            (_, false) => write!(f, "{}={};", self.output, self.tree),
        }
    }
}

// Parser

#[derive(Debug, Clone, PartialEq)]
enum Tok {
    Name(String),
    And,
    Or,
    LParen,
    RParen,
    Eq,
    Not,
}

#[derive(Debug, Clone)]
struct Token {
    tok: Tok,
    col: usize,
}

fn describe(t: Option<&Token>) -> String {
    match t.map(|t| &t.tok) {
        None => "`;`".to_string(),
        Some(Tok::Name(n)) => format!("name `{}`", n),
        Some(Tok::And) => "`&`".to_string(),
        Some(Tok::Or) => "`|`".to_string(),
        Some(Tok::LParen) => "`(`".to_string(),
        Some(Tok::RParen) => "`)`".to_string(),
        Some(Tok::Eq) => "`=`".to_string(),
        Some(Tok::Not) => "`~`".to_string(),
    }
}

/// Tokens before the first `;`, and the column of that `;` (None if absent).
fn tokenize(line: &str) -> Result<(Vec<Token>, Option<usize>), ExprError> {
    let chars: Vec<char> = line.chars().collect();
    let mut toks = Vec::new();
    let mut i = 0;
    let is_word = |c: char| c.is_ascii_alphanumeric() || c == '_';
    while i < chars.len() {
        let c = chars[i];
        let col = i + 1;
        let simple = match c {
            '&' => Some(Tok::And),
            '|' => Some(Tok::Or),
            '(' => Some(Tok::LParen),
            ')' => Some(Tok::RParen),
            '=' => Some(Tok::Eq),
            '~' => Some(Tok::Not),
            _ => None,
        };
        if let Some(tok) = simple {
            toks.push(Token { tok, col });
            i += 1;
        } else if c.is_whitespace() {
            i += 1;
        } else if c == ';' {
            if let Some(j) = (i + 1..chars.len()).find(|&j| !chars[j].is_whitespace()) {
                return Err(ExprError::TextAfterSemicolon { col: j + 1 });
            }
            return Ok((toks, Some(col)));
        } else if is_word(c) {
            let start = i;
            while i < chars.len() && is_word(chars[i]) {
                i += 1;
            }
            let text: String = chars[start..i].iter().collect();
            if c.is_ascii_digit() {
                return Err(ExprError::BadName { col, text });
            }
            toks.push(Token { tok: Tok::Name(text), col });
        } else {
            return Err(ExprError::UnknownChar { col, ch: c });
        }
    }
    Ok((toks, None))
}

/// Recursive descent over the right side (without `~` and `;`).
/// Precedence: `&` binds tighter than `|`, so `A&B|C` is `(A&B)|C`.
struct Parser<'a> {
    toks: &'a [Token],
    pos: usize,
    end_col: usize,
    names: Vec<(String, usize)>,
}

impl<'a> Parser<'a> {
    fn peek(&self) -> Option<&'a Token> {
        self.toks.get(self.pos)
    }

    fn unexpected(&self, expected: &'static str) -> ExprError {
        let t = self.peek();
        ExprError::Unexpected {
            col: t.map(|t| t.col).unwrap_or(self.end_col),
            found: describe(t),
            expected,
        }
    }

    fn or_expr(&mut self) -> Result<Node, ExprError> {
        let mut items = vec![self.and_expr()?];
        while matches!(self.peek().map(|t| &t.tok), Some(Tok::Or)) {
            self.pos += 1;
            items.push(self.and_expr()?);
        }
        Ok(combine(items, false))
    }

    fn and_expr(&mut self) -> Result<Node, ExprError> {
        let mut items = vec![self.primary()?];
        while matches!(self.peek().map(|t| &t.tok), Some(Tok::And)) {
            self.pos += 1;
            items.push(self.primary()?);
        }
        Ok(combine(items, true))
    }

    fn primary(&mut self) -> Result<Node, ExprError> {
        match self.peek() {
            Some(Token { tok: Tok::Name(n), col }) => {
                self.names.push((n.clone(), *col));
                self.pos += 1;
                Ok(Node::Input(n.clone()))
            }
            Some(Token { tok: Tok::LParen, .. }) => {
                self.pos += 1;
                let inner = self.or_expr()?;
                match self.peek() {
                    Some(Token { tok: Tok::RParen, .. }) => {
                        self.pos += 1;
                        Ok(inner)
                    }
                    _ => Err(self.unexpected("`&`, `|` or `)`")),
                }
            }
            _ => Err(self.unexpected("an input name or `(`")),
        }
    }
}

/// Build an AND (`and`) or OR node, flattening same-operator children.
fn combine(items: Vec<Node>, and: bool) -> Node {
    if items.len() == 1 {
        return items.into_iter().next().unwrap();
    }
    let mut flat = Vec::new();
    for it in items {
        match (it, and) {
            (Node::And(v), true) | (Node::Or(v), false) => flat.extend(v),
            (other, _) => flat.push(other),
        }
    }
    if and {
        Node::And(flat)
    } else {
        Node::Or(flat)
    }
}

/// Parse one `OUT=EXPR;` line.
pub fn parse(line: &str) -> Result<Expression, ExprError> {
    let (toks, semi) = tokenize(line)?;
    let eq = toks.iter().position(|t| t.tok == Tok::Eq).ok_or(ExprError::NoEquals)?;
    let semi_col = match semi {
        Some(c) => c,
        None => {
            let last = line.chars().collect::<Vec<_>>().iter().rposition(|c| !c.is_whitespace());
            return Err(ExprError::NoSemicolon { col: last.map(|i| i + 2).unwrap_or(1) });
        }
    };
    // `~` is allowed only as the first token after `=`.
    if let Some(t) = toks.iter().enumerate().find(|(i, t)| t.tok == Tok::Not && *i != eq + 1) {
        return Err(ExprError::MisplacedNot { col: t.1.col });
    }
    // Left side: exactly one name.
    let left = &toks[..eq];
    let output = match left.first() {
        None => return Err(ExprError::MissingOutput { col: toks[eq].col }),
        Some(Token { tok: Tok::Name(n), col }) => (n.clone(), *col),
        Some(t) => {
            return Err(ExprError::Unexpected {
                col: t.col,
                found: describe(Some(t)),
                expected: "the output name",
            })
        }
    };
    if left.len() > 1 {
        return Err(ExprError::Unexpected {
            col: left[1].col,
            found: describe(Some(&left[1])),
            expected: "`=` after the output name",
        });
    }
    // Right side.
    let mut right = &toks[eq + 1..];
    let not_col = match right.first() {
        Some(Token { tok: Tok::Not, col }) => Some(*col),
        _ => None,
    };
    if not_col.is_some() {
        right = &right[1..];
    }
    if right.is_empty() {
        return Err(ExprError::EmptyRight { col: semi_col });
    }
    // Parenthesis balance.
    let mut stack = Vec::new();
    for t in right {
        match t.tok {
            Tok::LParen => stack.push(t.col),
            Tok::RParen if stack.pop().is_none() => {
                return Err(ExprError::UnmatchedClose { col: t.col });
            }
            _ => {}
        }
    }
    if let Some(&col) = stack.last() {
        return Err(ExprError::UnclosedOpen { col });
    }
    let mut p = Parser { toks: right, pos: 0, end_col: semi_col, names: Vec::new() };
    let tree = p.or_expr()?;
    if p.pos < right.len() {
        return Err(p.unexpected("`&`, `|` or `;`"));
    }
    // `~` must cover the whole right side: one name, or `(` ... `)` where the
    // first `(` closes at the last token.
    if let Some(col) = not_col {
        let whole = match right[0].tok {
            Tok::Name(_) => right.len() == 1,
            Tok::LParen => matching_close(right) == Some(right.len() - 1),
            _ => false,
        };
        if !whole {
            return Err(ExprError::NotScope { col });
        }
    }
    let inverted = not_col.is_some();
    check_names(&output, inverted, &p.names)?;
    Ok(Expression { output: output.0, inverted, tree })
}

/// Index of the `)` matching `toks[0] == (`.
fn matching_close(toks: &[Token]) -> Option<usize> {
    let mut depth = 0usize;
    for (i, t) in toks.iter().enumerate() {
        match t.tok {
            Tok::LParen => depth += 1,
            Tok::RParen => {
                depth -= 1;
                if depth == 0 {
                    return Some(i);
                }
            }
            _ => {}
        }
    }
    None
}

fn reserved_reason(name: &str) -> Option<&'static str> {
    let lower = name.to_ascii_lowercase();
    if lower == "vdd" || lower == "vss" {
        return Some("supply net");
    }
    for prefix in ["nj", "pj", "n", "p"] {
        if let Some(rest) = lower.strip_prefix(prefix) {
            if !rest.is_empty() && rest.bytes().all(|b| b.is_ascii_digit()) {
                return Some("internal diffusion node names n<k>, p<k>, nj<k>, pj<k> are generated");
            }
        }
    }
    None
}

/// Name rules shared by [`parse`] (with columns) and [`networks`] (columns 0).
fn check_names(output: &(String, usize), inverted: bool, inputs: &[(String, usize)]) -> Result<(), ExprError> {
    if let Some(why) = reserved_reason(&output.0) {
        return Err(ExprError::ReservedName { name: output.0.clone(), col: output.1, why });
    }
    let stage = format!("{}_n", output.0);
    let mut seen: HashMap<String, (String, usize)> = HashMap::new();
    for (name, col) in inputs {
        if let Some(why) = reserved_reason(name) {
            return Err(ExprError::ReservedName { name: name.clone(), col: *col, why });
        }
        if name.eq_ignore_ascii_case(&output.0) {
            return Err(ExprError::InputIsOutput { name: name.clone(), col: *col });
        }
        if !inverted && name.eq_ignore_ascii_case(&stage) {
            return Err(ExprError::ReservedName {
                name: name.clone(),
                col: *col,
                why: "internal net between the inverting stage and the output inverter of a non-inverted expression",
            });
        }
        // An input may be used more than once, each use its own device pair, but always spelt alike.
        match seen.get(&name.to_ascii_lowercase()) {
            Some((first, first_col)) if first != name => {
                return Err(ExprError::InputSpelling {
                    name: name.clone(),
                    first: first.clone(),
                    first_col: *first_col,
                    col: *col,
                });
            }
            Some(_) => {}
            None => {
                seen.insert(name.to_ascii_lowercase(), (name.clone(), *col));
            }
        }
    }
    Ok(())
}

// Networks

fn collect_inputs(node: &Node, out: &mut Vec<String>) {
    match node {
        Node::Input(n) => out.push(n.clone()),
        Node::And(v) | Node::Or(v) => v.iter().for_each(|c| collect_inputs(c, out)),
    }
}

/// Is `node` a series connection on side `kind`? (NMOS: AND; PMOS: OR.)
fn is_series(node: &Node, kind: Kind) -> bool {
    matches!((node, kind), (Node::And(_), Kind::N) | (Node::Or(_), Kind::P))
}

/// Number of devices touching the upper / lower terminal of the sub-network.
fn term_count(node: &Node, kind: Kind) -> (usize, usize) {
    match node {
        Node::Input(_) => (1, 1),
        Node::And(v) | Node::Or(v) => {
            if is_series(node, kind) {
                (term_count(&v[0], kind).0, term_count(&v[v.len() - 1], kind).1)
            } else {
                v.iter().map(|c| term_count(c, kind)).fold((0, 0), |a, b| (a.0 + b.0, a.1 + b.1))
            }
        }
    }
}

#[derive(Default)]
struct Builder {
    devices: Vec<Device>,
    count_n: usize,
    count_p: usize,
    series_n: usize,
    series_p: usize,
    junction_n: usize,
    junction_p: usize,
    internal: Vec<String>,
}

impl Builder {
    /// `upper`: output side (NMOS) / VDD side (PMOS); `lower`: VSS side
    /// (NMOS) / output side (PMOS).
    fn device(&mut self, kind: Kind, gate: &str, upper: &str, lower: &str) {
        let (name, source, drain) = match kind {
            Kind::N => {
                self.count_n += 1;
                (format!("MN{}", self.count_n - 1), lower, upper)
            }
            Kind::P => {
                self.count_p += 1;
                (format!("MP{}", self.count_p - 1), upper, lower)
            }
        };
        self.devices.push(Device {
            name,
            kind,
            gate: gate.to_string(),
            source: source.to_string(),
            drain: drain.to_string(),
        });
    }

    fn new_node(&mut self, kind: Kind, degree: usize) -> String {
        let name = match (kind, degree == 2) {
            (Kind::N, true) => {
                self.series_n += 1;
                format!("n{}", self.series_n)
            }
            (Kind::N, false) => {
                self.junction_n += 1;
                format!("nj{}", self.junction_n)
            }
            (Kind::P, true) => {
                self.series_p += 1;
                format!("p{}", self.series_p)
            }
            (Kind::P, false) => {
                self.junction_p += 1;
                format!("pj{}", self.junction_p)
            }
        };
        self.internal.push(name.clone());
        name
    }

    fn build(&mut self, node: &Node, kind: Kind, upper: &str, lower: &str) {
        match node {
            Node::Input(g) => self.device(kind, g, upper, lower),
            Node::And(v) | Node::Or(v) => {
                assert!(!v.is_empty(), "networks(): empty AND/OR group");
                if is_series(node, kind) {
                    let mut up = upper.to_string();
                    for (i, c) in v.iter().enumerate() {
                        let low = if i + 1 == v.len() {
                            lower.to_string()
                        } else {
                            let degree = term_count(c, kind).1 + term_count(&v[i + 1], kind).0;
                            self.new_node(kind, degree)
                        };
                        self.build(c, kind, &up, &low);
                        up = low;
                    }
                } else {
                    for c in v {
                        self.build(c, kind, upper, lower);
                    }
                }
            }
        }
    }
}

/// Build the transistor networks of an expression.
///
/// Each use of an input is its own NMOS and its own PMOS; all uses share the input's net.
///
/// Panics if the expression breaks the name rules [`parse`] enforces (an input
/// spelt two ways, input named like the output, reserved names), since the
/// resulting netlist would silently short nets.
pub fn networks(expr: &Expression) -> Network {
    let mut uses = Vec::new();
    collect_inputs(&expr.tree, &mut uses);
    let named: Vec<(String, usize)> = uses.iter().map(|n| (n.clone(), 0)).collect();
    if let Err(e) = check_names(&(expr.output.clone(), 0), expr.inverted, &named) {
        panic!("networks(): invalid expression `{}`: {}", expr, e);
    }
    let mut inputs: Vec<String> = Vec::new();
    for name in uses {
        if !inputs.contains(&name) {
            inputs.push(name);
        }
    }
    let mut b = Builder::default();
    let stage_out = if expr.inverted { expr.output.clone() } else { format!("{}_n", expr.output) };
    if !expr.inverted {
        b.internal.push(stage_out.clone());
    }
    b.build(&expr.tree, Kind::N, &stage_out, VSS);
    b.build(&expr.tree, Kind::P, VDD, &stage_out);
    if !expr.inverted {
        b.device(Kind::N, &stage_out, &expr.output, VSS);
        b.device(Kind::P, &stage_out, VDD, &expr.output);
    }
    let mut devices = b.devices;
    devices.sort_by_key(|d| d.kind); // stable: NMOS first, creation order kept
    Network { devices, inputs, output: expr.output.clone(), internal: b.internal }
}

// Gate order (Euler trails)
//
// A gate column pairs one NMOS and one PMOS of the same gate signal. A signal used k times in the
// expression has k devices on each side, and the search may pair any of its NMOS with any of its
// PMOS: all of them sit on the signal's one net, so every pairing is the same circuit.

type Ends = (u16, u16);

#[derive(Clone, Copy, Debug)]
struct Move {
    brk: bool,
    start: Ends,
    end: Ends,
    /// Bits of the NMOS and the PMOS device that this column places
    n_bit: u8,
    p_bit: u8,
}

/// Devices placed so far, one bit per device of each side, and the ends of the open run.
#[derive(Clone, Copy, Debug, PartialEq, Eq, PartialOrd, Ord, Hash)]
struct State {
    n_used: u64,
    p_used: u64,
    ends: Option<Ends>,
}

struct Problem {
    /// Distinct gate signals, in rank order (inputs first, internal gate nets last)
    gates: Vec<String>,
    /// Per gate signal: (bit, terminals) of each of its NMOS and PMOS devices
    n_devs: Vec<Vec<(u8, Ends)>>,
    p_devs: Vec<Vec<(u8, Ends)>>,
    n_full: u64,
    p_full: u64,
    columns: usize,
    n_names: Vec<String>,
    p_names: Vec<String>,
    n_rank: Vec<usize>,
    p_rank: Vec<usize>,
}

fn other(term: Ends, x: u16) -> Option<u16> {
    if term.0 == x {
        Some(term.1)
    } else if term.1 == x {
        Some(term.0)
    } else {
        None
    }
}

/// Unused devices of one signal, leaving out any whose terminals equal an earlier unused one's
/// (such devices are interchangeable, and trying both only repeats the search).
fn unused(devs: &[(u8, Ends)], used: u64) -> Vec<(u8, Ends)> {
    let mut out: Vec<(u8, Ends)> = Vec::new();
    for &(bit, term) in devs {
        if used & (1u64 << bit) == 0 && !out.iter().any(|&(_, t)| t == term) {
            out.push((bit, term));
        }
    }
    out
}

impl Problem {
    fn new(net: &Network) -> Result<Problem, ExprError> {
        let mut gates: Vec<String> = Vec::new();
        for i in &net.inputs {
            if !net.devices.iter().any(|d| &d.gate == i) {
                return Err(ExprError::BadNetwork(format!("input `{}` drives no device", i)));
            }
            if !gates.contains(i) {
                gates.push(i.clone());
            }
        }
        for d in &net.devices {
            if !gates.contains(&d.gate) {
                gates.push(d.gate.clone());
            }
        }
        for kind in [Kind::N, Kind::P] {
            let count = net.devices.iter().filter(|d| d.kind == kind).count();
            if count > 63 {
                return Err(ExprError::BadNetwork(format!("{} {:?}MOS devices, at most 63 supported", count, kind)));
            }
        }
        // Rank for deterministic tie-breaks: supplies, output, internal nets, rest.
        let mut rank_of: HashMap<&str, usize> = HashMap::new();
        for n in [VSS, VDD, net.output.as_str()].into_iter().chain(net.internal.iter().map(|s| s.as_str())) {
            let r = rank_of.len();
            rank_of.entry(n).or_insert(r);
        }
        for d in &net.devices {
            for n in [d.source.as_str(), d.drain.as_str()] {
                let r = rank_of.len();
                rank_of.entry(n).or_insert(r);
            }
        }
        let mut pb = Problem {
            gates: Vec::new(),
            n_devs: Vec::new(),
            p_devs: Vec::new(),
            n_full: 0,
            p_full: 0,
            columns: 0,
            n_names: Vec::new(),
            p_names: Vec::new(),
            n_rank: Vec::new(),
            p_rank: Vec::new(),
        };
        let (mut n_bits, mut p_bits) = (0u8, 0u8);
        for g in &gates {
            let mut counts = [0usize; 2];
            for (slot, kind) in [(0, Kind::N), (1, Kind::P)] {
                let (names, ranks, bits, list) = match kind {
                    Kind::N => (&mut pb.n_names, &mut pb.n_rank, &mut n_bits, &mut pb.n_devs),
                    Kind::P => (&mut pb.p_names, &mut pb.p_rank, &mut p_bits, &mut pb.p_devs),
                };
                let mut idx = |n: &String| -> u16 {
                    match names.iter().position(|x| x == n) {
                        Some(i) => i as u16,
                        None => {
                            names.push(n.clone());
                            ranks.push(rank_of[n.as_str()]);
                            (names.len() - 1) as u16
                        }
                    }
                };
                let mut devs = Vec::new();
                for d in net.devices.iter().filter(|d| &d.gate == g && d.kind == kind) {
                    devs.push((*bits, (idx(&d.source), idx(&d.drain))));
                    *bits += 1;
                }
                counts[slot] = devs.len();
                list.push(devs);
            }
            if counts[0] != counts[1] || counts[0] == 0 {
                return Err(ExprError::BadNetwork(format!(
                    "gate `{}` drives {} NMOS and {} PMOS devices; each gate column needs one of each",
                    g, counts[0], counts[1]
                )));
            }
            pb.columns += counts[0];
        }
        pb.n_full = (1u64 << n_bits) - 1;
        pb.p_full = (1u64 << p_bits) - 1;
        pb.gates = gates;
        Ok(pb)
    }

    /// Ways to place one column of gate signal `g` after `state`, in preference order: continue
    /// the run, then start a new run (diffusion break) with the lowest-ranked left columns first;
    /// among equals, the lower device bits first.
    fn moves(&self, g: usize, state: &State) -> Vec<Move> {
        let mut out = Vec::new();
        let mut breaks = Vec::new();
        let n_free = unused(&self.n_devs[g], state.n_used);
        let p_free = unused(&self.p_devs[g], state.p_used);
        for &(n_bit, nt) in &n_free {
            for &(p_bit, pt) in &p_free {
                if let Some((ne, pe)) = state.ends {
                    if let (Some(n2), Some(p2)) = (other(nt, ne), other(pt, pe)) {
                        out.push(Move { brk: false, start: (ne, pe), end: (n2, p2), n_bit, p_bit });
                    }
                }
                let mut own: Vec<Move> = Vec::new();
                for x in [nt.0, nt.1] {
                    for y in [pt.0, pt.1] {
                        let m = Move {
                            brk: true,
                            start: (x, y),
                            end: (other(nt, x).unwrap(), other(pt, y).unwrap()),
                            n_bit,
                            p_bit,
                        };
                        if !own.iter().any(|b| b.start == m.start) {
                            own.push(m);
                        }
                    }
                }
                breaks.extend(own);
            }
        }
        breaks.sort_by_key(|m| (self.n_rank[m.start.0 as usize], self.p_rank[m.start.1 as usize], m.n_bit, m.p_bit));
        out.extend(breaks);
        out
    }

    fn after(&self, state: &State, m: &Move) -> State {
        State { n_used: state.n_used | (1u64 << m.n_bit), p_used: state.p_used | (1u64 << m.p_bit), ends: Some(m.end) }
    }

    /// Columns of gate signal `g` not yet placed in `state`.
    fn left(&self, g: usize, state: &State) -> usize {
        self.n_devs[g].iter().filter(|(bit, _)| state.n_used & (1u64 << bit) == 0).count()
    }

    fn code(&self, ends: Option<Ends>) -> u32 {
        match ends {
            None => 0,
            Some((n, p)) => 1 + n as u32 * self.p_names.len() as u32 + p as u32,
        }
    }
}

struct Search<'a> {
    pb: &'a Problem,
    memo: HashMap<(u64, u64, u32), u8>,
    seq_memo: HashMap<(usize, u64, u64, u32), u8>,
    evaluated: usize,
    limit: usize,
}

impl<'a> Search<'a> {
    fn tick(&mut self) -> Result<(), ExprError> {
        self.evaluated += 1;
        if self.evaluated > self.limit {
            Err(ExprError::SearchLimit { limit: self.limit })
        } else {
            Ok(())
        }
    }

    /// Fewest additional runs needed to place every device not yet used, in any order.
    fn best(&mut self, state: &State) -> Result<u8, ExprError> {
        let pb = self.pb;
        if state.n_used == pb.n_full && state.p_used == pb.p_full {
            return Ok(0);
        }
        let key = (state.n_used, state.p_used, pb.code(state.ends));
        if let Some(&v) = self.memo.get(&key) {
            return Ok(v);
        }
        self.tick()?;
        let floor = if state.ends.is_none() { 1 } else { 0 };
        let mut best = u8::MAX;
        'outer: for g in 0..pb.gates.len() {
            for m in pb.moves(g, state) {
                let c = m.brk as u8 + self.best(&pb.after(state, &m))?;
                best = best.min(c);
                if best == floor {
                    break 'outer;
                }
            }
        }
        self.memo.insert(key, best);
        Ok(best)
    }

    /// Fewest additional runs to place the gate signals `seq[pos..]` in that order.
    fn best_seq(&mut self, seq: &[usize], pos: usize, state: &State) -> Result<u8, ExprError> {
        if pos == seq.len() {
            return Ok(0);
        }
        let pb = self.pb;
        let key = (pos, state.n_used, state.p_used, pb.code(state.ends));
        if let Some(&v) = self.seq_memo.get(&key) {
            return Ok(v);
        }
        self.tick()?;
        let mut best = u8::MAX;
        for m in pb.moves(seq[pos], state) {
            best = best.min(m.brk as u8 + self.best_seq(seq, pos + 1, &pb.after(state, &m))?);
        }
        self.seq_memo.insert(key, best);
        Ok(best)
    }
}

/// Gate order by common Euler trails, with the default search bound.
///
/// Result: the fewest runs (diffusion breaks + 1); among those the
/// lexicographically smallest sequence of gate signals (ranked by input order,
/// internal gate nets such as `OUT_n` last; a signal used k times appears k
/// times); for that sequence, runs as long as possible from the left, and at
/// each run start the left diffusion columns with the lowest-ranked nets
/// (VSS/VDD, then the output, then internal nets). The search is exhaustive
/// (dynamic programming over the placed devices of each side and the run
/// ends); if it needs more than the bound of states it returns
/// [`ExprError::SearchLimit`] instead of a guess.
pub fn order(net: &Network) -> Result<Layout, ExprError> {
    order_with_limit(net, DEFAULT_SEARCH_LIMIT)
}

/// [`order`] with an explicit bound on the number of search states.
pub fn order_with_limit(net: &Network, limit: usize) -> Result<Layout, ExprError> {
    let pb = Problem::new(net)?;
    let k = pb.columns;
    if k == 0 {
        return Ok(Layout { runs: Vec::new() });
    }
    let mut s = Search { pb: &pb, memo: HashMap::new(), seq_memo: HashMap::new(), evaluated: 0, limit };
    let start = State { n_used: 0, p_used: 0, ends: None };
    let rmin = s.best(&start)?;

    // Lexicographically smallest signal sequence achieving `rmin` runs: extend
    // greedily, keeping the set of reachable (runs used, state) pairs.
    let mut states: Vec<(u8, State)> = vec![(0, start)];
    let mut seq = Vec::with_capacity(k);
    for _ in 0..k {
        let mut chosen = None;
        for g in 0..pb.gates.len() {
            if pb.left(g, &states[0].1) == 0 {
                continue;
            }
            let mut next: Vec<(u8, State)> = Vec::new();
            for (r, state) in &states {
                for m in pb.moves(g, state) {
                    let r2 = r + m.brk as u8;
                    let after = pb.after(state, &m);
                    if r2 + s.best(&after)? <= rmin {
                        next.push((r2, after));
                    }
                }
            }
            if !next.is_empty() {
                next.sort_by_key(|(r, state)| (*state, *r));
                next.dedup_by(|a, b| a.1 == b.1); // keep fewest runs per state
                chosen = Some((g, next));
                break;
            }
        }
        let (g, next) = chosen.ok_or_else(|| ExprError::BadNetwork("internal error: search lost its path".into()))?;
        seq.push(g);
        states = next;
    }

    // Realize the sequence: prefer continuing, then lowest-ranked run starts.
    let mut runs: Vec<Run> = Vec::new();
    let mut state = start;
    let mut used = 0u8;
    for pos in 0..k {
        let g = seq[pos];
        let mut pick = None;
        for m in pb.moves(g, &state) {
            if used + m.brk as u8 + s.best_seq(&seq, pos + 1, &pb.after(&state, &m))? <= rmin {
                pick = Some(m);
                break;
            }
        }
        let m = pick.ok_or_else(|| ExprError::BadNetwork("internal error: sequence not realizable".into()))?;
        if m.brk {
            used += 1;
            runs.push(Run {
                gates: Vec::new(),
                n_nodes: vec![pb.n_names[m.start.0 as usize].clone()],
                p_nodes: vec![pb.p_names[m.start.1 as usize].clone()],
            });
        }
        let run = runs.last_mut().unwrap();
        run.gates.push(pb.gates[g].clone());
        run.n_nodes.push(pb.n_names[m.end.0 as usize].clone());
        run.p_nodes.push(pb.p_names[m.end.1 as usize].clone());
        state = pb.after(&state, &m);
    }
    let layout = Layout { runs };
    validate_layout(net, &layout)?;
    Ok(layout)
}

/// Gate orders with the fewest runs, as [`fewest_run_orders`] lists them.
#[derive(Debug, Clone, PartialEq, Eq)]
pub struct Orders {
    pub layouts: Vec<Layout>,
    /// More orders exist than the cap let in.
    pub more: bool,
}

/// The same layout seen from the other side: runs and columns right to left.
pub fn mirrored(layout: &Layout) -> Layout {
    let runs = layout
        .runs
        .iter()
        .rev()
        .map(|run| Run {
            gates: run.gates.iter().rev().cloned().collect(),
            n_nodes: run.n_nodes.iter().rev().cloned().collect(),
            p_nodes: run.p_nodes.iter().rev().cloned().collect(),
        })
        .collect();
    Layout { runs }
}

/// Every realisation with the fewest runs: the one [`order`] returns, then each other order of
/// columns, device choice and run start that the search could take, in the order it meets them.
/// A layout whose mirror image is already listed is left out, since a row cell may be flipped.
/// At most `cap` layouts are listed (`more` says whether others were left out); past `limit`
/// search states the result is [`ExprError::SearchLimit`].
pub fn fewest_run_orders(net: &Network, limit: usize, cap: usize) -> Result<Orders, ExprError> {
    let runs = fewest_runs(net, limit)?;
    orders_with_runs(net, runs, limit, cap)
}

/// The fewest diffusion runs of any order of the network.
pub fn fewest_runs(net: &Network, limit: usize) -> Result<usize, ExprError> {
    let pb = Problem::new(net)?;
    if pb.columns == 0 {
        return Ok(0);
    }
    let mut s = Search { pb: &pb, memo: HashMap::new(), seq_memo: HashMap::new(), evaluated: 0, limit };
    Ok(s.best(&State { n_used: 0, p_used: 0, ends: None })? as usize)
}

/// Every realisation with exactly `runs` runs, listed as [`fewest_run_orders`] lists those of the
/// fewest. With more runs than the fewest, a break may fall where the run could have gone on, there
/// is no first order from [`order`], and reaching `limit` ends the list with `more` set. None exist
/// below the fewest or past one run a column.
pub fn orders_with_runs(net: &Network, runs: usize, limit: usize, cap: usize) -> Result<Orders, ExprError> {
    let pb = Problem::new(net)?;
    if pb.columns == 0 {
        let layouts = if runs == 0 { vec![Layout { runs: Vec::new() }] } else { Vec::new() };
        return Ok(Orders { layouts, more: false });
    }
    let mut s = Search { pb: &pb, memo: HashMap::new(), seq_memo: HashMap::new(), evaluated: 0, limit };
    let start = State { n_used: 0, p_used: 0, ends: None };
    let fewest = s.best(&start)? as usize;
    let mut found = Orders { layouts: Vec::new(), more: false };
    if runs < fewest || runs > pb.columns {
        return Ok(found);
    }
    if runs == fewest {
        found.layouts.push(order_with_limit(net, limit)?);
    }
    let mut walk = Walk { pb: &pb, target: runs as u8, cap: cap.max(1), runs: Vec::new(), found: &mut found };
    match walk.step(&mut s, &start, 0, 0) {
        Ok(_) => {}
        // Past the fewest runs the list is a fallback, so the search bound ends it as the cap does
        Err(ExprError::SearchLimit { .. }) if runs > fewest => found.more = true,
        Err(error) => return Err(error),
    }
    for layout in &found.layouts {
        validate_layout(net, layout)?;
    }
    Ok(found)
}

struct Walk<'a> {
    pb: &'a Problem,
    target: u8,
    cap: usize,
    runs: Vec<Run>,
    found: &'a mut Orders,
}

impl Walk<'_> {
    /// Depth-first over the moves that can still finish in exactly `target` runs; false once the cap
    /// is hit. `placed` counts the columns laid so far.
    fn step(&mut self, s: &mut Search, state: &State, used: u8, placed: usize) -> Result<bool, ExprError> {
        let pb = self.pb;
        if state.n_used == pb.n_full && state.p_used == pb.p_full {
            if used != self.target {
                return Ok(true);
            }
            let layout = Layout { runs: self.runs.clone() };
            let mirror = mirrored(&layout);
            if self.found.layouts.iter().any(|l| *l == mirror || *l == layout) {
                return Ok(true);
            }
            if self.found.layouts.len() == self.cap {
                self.found.more = true;
                return Ok(false);
            }
            self.found.layouts.push(layout);
            return Ok(true);
        }
        for g in 0..pb.gates.len() {
            for m in pb.moves(g, state) {
                let after = pb.after(state, &m);
                let runs = used + m.brk as u8;
                // every column still to come could start a run of its own
                let left = (pb.columns - placed - 1) as u8;
                if runs + s.best(&after)? > self.target || runs + left < self.target {
                    continue;
                }
                s.tick()?;
                if m.brk {
                    self.runs.push(Run {
                        gates: Vec::new(),
                        n_nodes: vec![pb.n_names[m.start.0 as usize].clone()],
                        p_nodes: vec![pb.p_names[m.start.1 as usize].clone()],
                    });
                }
                let run = self.runs.last_mut().unwrap();
                run.gates.push(pb.gates[g].clone());
                run.n_nodes.push(pb.n_names[m.end.0 as usize].clone());
                run.p_nodes.push(pb.p_names[m.end.1 as usize].clone());
                let go_on = self.step(s, &after, runs, placed + 1)?;
                let run = self.runs.last_mut().unwrap();
                run.gates.pop();
                run.n_nodes.pop();
                run.p_nodes.pop();
                if m.brk {
                    self.runs.pop();
                }
                if !go_on {
                    return Ok(false);
                }
            }
        }
        Ok(true)
    }
}

fn is_plain_series_node(net: &str, side: Kind) -> bool {
    let prefix = match side {
        Kind::N => 'n',
        Kind::P => 'p',
    };
    match net.strip_prefix(prefix) {
        Some(rest) => !rest.is_empty() && rest.bytes().all(|b| b.is_ascii_digit()),
        None => false,
    }
}

/// Does diffusion column `index` (0..=gates.len()) of `run` on `side` need a
/// contact? Not needed only for a plain internal series node (named `n<k>` /
/// `p<k>` by [`networks`], which touches exactly two devices of that side)
/// that sits between two gates of this run and appears in no other column of
/// the run, i.e. both of its devices are adjacent to this column and share
/// the diffusion. Run ends, supplies, the output, `OUT_n` and junction nodes
/// (`nj<k>`, `pj<k>`, more than two devices) are always contacted.
///
/// Panics if `index > run.gates.len()`.
pub fn contacted(run: &Run, side: Kind, index: usize) -> bool {
    let nodes = match side {
        Kind::N => &run.n_nodes,
        Kind::P => &run.p_nodes,
    };
    assert!(index < nodes.len(), "contacted(): column {} out of range 0..{}", index, nodes.len());
    if index == 0 || index + 1 == nodes.len() {
        return true;
    }
    let net = &nodes[index];
    if !is_plain_series_node(net, side) {
        return true;
    }
    nodes.iter().filter(|x| *x == net).count() != 1
}

/// Check that `layout` places every device of `net` exactly once: in each run,
/// `(n_nodes[i], gates[i], n_nodes[i+1])` must be an NMOS device (either
/// orientation) not used elsewhere, likewise for PMOS, and no device may be
/// left over.
pub fn validate_layout(net: &Network, layout: &Layout) -> Result<(), ExprError> {
    let bad = |m: String| Err(ExprError::BadLayout(m));
    let mut used = vec![false; net.devices.len()];
    for (r, run) in layout.runs.iter().enumerate() {
        if run.gates.is_empty() {
            return bad(format!("run {} has no gates", r));
        }
        for (side, nodes) in [(Kind::N, &run.n_nodes), (Kind::P, &run.p_nodes)] {
            if nodes.len() != run.gates.len() + 1 {
                return bad(format!(
                    "run {}: {} {:?} diffusion nets for {} gates (need {})",
                    r,
                    nodes.len(),
                    side,
                    run.gates.len(),
                    run.gates.len() + 1
                ));
            }
            for (i, g) in run.gates.iter().enumerate() {
                let (a, b) = (&nodes[i], &nodes[i + 1]);
                let hit = net.devices.iter().enumerate().position(|(j, d)| {
                    !used[j]
                        && d.kind == side
                        && &d.gate == g
                        && ((&d.source == a && &d.drain == b) || (&d.source == b && &d.drain == a))
                });
                match hit {
                    Some(j) => used[j] = true,
                    None => {
                        return bad(format!(
                            "run {} gate {} `{}`: no unused {:?}MOS device between `{}` and `{}`",
                            r, i, g, side, a, b
                        ))
                    }
                }
            }
        }
    }
    if let Some(j) = used.iter().position(|u| !u) {
        let d = &net.devices[j];
        return bad(format!("device {} (gate `{}`) is not placed", d.name, d.gate));
    }
    Ok(())
}

// Tests

#[cfg(test)]
mod tests {
    use super::*;

    fn inp(n: &str) -> Node {
        Node::Input(n.to_string())
    }

    fn layout_of(line: &str) -> (Network, Layout) {
        let net = networks(&parse(line).unwrap());
        let lay = order(&net).unwrap();
        validate_layout(&net, &lay).unwrap();
        check_contacts(&net, &lay);
        (net, lay)
    }

    /// Every column `contacted` leaves uncontacted must be a net touched by
    /// exactly two devices of that side, the two gates next to the column.
    fn check_contacts(net: &Network, lay: &Layout) {
        for run in &lay.runs {
            for (side, nodes) in [(Kind::N, &run.n_nodes), (Kind::P, &run.p_nodes)] {
                for (i, net_name) in nodes.iter().enumerate() {
                    if contacted(run, side, i) {
                        continue;
                    }
                    let touching: Vec<&Device> = net
                        .devices
                        .iter()
                        .filter(|d| d.kind == side && (&d.source == net_name || &d.drain == net_name))
                        .collect();
                    assert_eq!(touching.len(), 2, "{} touches {:?}", net_name, touching);
                    let mut gates: Vec<&String> = touching.iter().map(|d| &d.gate).collect();
                    let mut adjacent = vec![&run.gates[i - 1], &run.gates[i]];
                    gates.sort();
                    adjacent.sort();
                    assert_eq!(gates, adjacent);
                }
            }
        }
    }

    /// Independent brute force: for every distinct order of the gate columns
    /// (signals in rank order, a signal used k times appearing k times),
    /// compute the fewest runs with a state-set walk over net names, where a
    /// column may take any unused NMOS and any unused PMOS of its signal.
    /// Returns (fewest runs, first order achieving it).
    fn brute_force(net: &Network) -> (usize, Vec<String>) {
        let mut gates: Vec<String> = net.inputs.clone();
        for d in &net.devices {
            if !gates.contains(&d.gate) {
                gates.push(d.gate.clone());
            }
        }
        let devs = |k: Kind| -> Vec<(String, String, String)> {
            net.devices.iter().filter(|d| d.kind == k).map(|d| (d.gate.clone(), d.source.clone(), d.drain.clone())).collect()
        };
        let (n_devs, p_devs) = (devs(Kind::N), devs(Kind::P));
        let oth = |t: &(String, String, String), x: &str| {
            if t.1 == x {
                Some(t.2.clone())
            } else if t.2 == x {
                Some(t.1.clone())
            } else {
                None
            }
        };
        // Distinct orders of the multiset of column signals, in lexicographic rank order.
        fn orders(left: &mut Vec<usize>, out: &mut Vec<Vec<usize>>, cur: &mut Vec<usize>) {
            if left.iter().all(|&c| c == 0) {
                out.push(cur.clone());
                return;
            }
            for g in 0..left.len() {
                if left[g] > 0 {
                    left[g] -= 1;
                    cur.push(g);
                    orders(left, out, cur);
                    cur.pop();
                    left[g] += 1;
                }
            }
        }
        let mut counts: Vec<usize> = gates.iter().map(|g| n_devs.iter().filter(|d| &d.0 == g).count()).collect();
        let mut all = Vec::new();
        orders(&mut counts, &mut all, &mut Vec::new());
        type Walk = (usize, Vec<bool>, Vec<bool>, Option<(String, String)>);
        let mut best: Option<(usize, Vec<String>)> = None;
        for p in all {
            let mut states: Vec<Walk> = vec![(0, vec![false; n_devs.len()], vec![false; p_devs.len()], None)];
            for &g in &p {
                let mut next: Vec<Walk> = Vec::new();
                for (r, n_used, p_used, e) in &states {
                    for (i, nt) in n_devs.iter().enumerate().filter(|(i, d)| d.0 == gates[g] && !n_used[*i]) {
                        for (j, pt) in p_devs.iter().enumerate().filter(|(j, d)| d.0 == gates[g] && !p_used[*j]) {
                            let mut n2 = n_used.clone();
                            n2[i] = true;
                            let mut p2 = p_used.clone();
                            p2[j] = true;
                            if let Some((ne, pe)) = e {
                                if let (Some(a), Some(b)) = (oth(nt, ne), oth(pt, pe)) {
                                    next.push((*r, n2.clone(), p2.clone(), Some((a, b))));
                                }
                            }
                            for x in [&nt.1, &nt.2] {
                                for y in [&pt.1, &pt.2] {
                                    let ends = (oth(nt, x).unwrap(), oth(pt, y).unwrap());
                                    next.push((r + 1, n2.clone(), p2.clone(), Some(ends)));
                                }
                            }
                        }
                    }
                }
                next.sort_by(|a, b| (&a.1, &a.2, &a.3, a.0).cmp(&(&b.1, &b.2, &b.3, b.0)));
                next.dedup_by(|a, b| (&a.1, &a.2, &a.3) == (&b.1, &b.2, &b.3));
                states = next;
            }
            let r = states.iter().map(|s| s.0).min().unwrap();
            if best.as_ref().is_none_or(|b| r < b.0) {
                best = Some((r, p.iter().map(|&g| gates[g].clone()).collect()));
            }
        }
        best.unwrap()
    }

    /// Independent realisation of a gate sequence in `runs` runs, depth first over every device
    /// choice and run start. At each column the run goes on before a new one starts, new runs are
    /// tried by the rank of their NMOS net and then of their PMOS net (supplies, output, internal
    /// nets, then the rest as devices meet them), and devices in network order. The first complete
    /// realisation is the one that the documented rule picks.
    struct Realise<'a> {
        net: &'a Network,
        seq: &'a [String],
        runs: usize,
        ranked: Vec<String>,
        used: Vec<bool>,
        layout: Vec<Run>,
    }

    impl Realise<'_> {
        fn rank(&self, name: &str) -> usize {
            self.ranked.iter().position(|n| n == name).unwrap()
        }

        fn free(&self, kind: Kind, gate: &str) -> Vec<usize> {
            (0..self.net.devices.len())
                .filter(|&i| !self.used[i] && self.net.devices[i].kind == kind && self.net.devices[i].gate == gate)
                .collect()
        }

        fn far_end(&self, device: usize, near: &str) -> Option<String> {
            let d = &self.net.devices[device];
            if d.source == near {
                Some(d.drain.clone())
            } else if d.drain == near {
                Some(d.source.clone())
            } else {
                None
            }
        }

        fn walk(&mut self, pos: usize) -> bool {
            if pos == self.seq.len() {
                return true;
            }
            let gate = self.seq[pos].clone();
            let (ns, ps) = (self.free(Kind::N, &gate), self.free(Kind::P, &gate));
            // (new run, NMOS device, PMOS device, NMOS start, PMOS start)
            let mut moves: Vec<(bool, usize, usize, String, String)> = Vec::new();
            if let Some(run) = self.layout.last() {
                let (n_end, p_end) = (run.n_nodes.last().unwrap(), run.p_nodes.last().unwrap());
                for &n in &ns {
                    for &p in &ps {
                        if self.far_end(n, n_end).is_some() && self.far_end(p, p_end).is_some() {
                            moves.push((false, n, p, n_end.clone(), p_end.clone()));
                        }
                    }
                }
            }
            if self.layout.len() < self.runs {
                let mut starts = Vec::new();
                for &n in &ns {
                    for &p in &ps {
                        let (dn, dp) = (&self.net.devices[n], &self.net.devices[p]);
                        for x in [&dn.source, &dn.drain] {
                            for y in [&dp.source, &dp.drain] {
                                starts.push((self.rank(x), self.rank(y), n, p, x.clone(), y.clone()));
                            }
                        }
                    }
                }
                starts.sort();
                moves.extend(starts.into_iter().map(|(_, _, n, p, x, y)| (true, n, p, x, y)));
            }
            for (new_run, n, p, x, y) in moves {
                let (n_far, p_far) = (self.far_end(n, &x).unwrap(), self.far_end(p, &y).unwrap());
                if new_run {
                    self.layout.push(Run { gates: Vec::new(), n_nodes: vec![x], p_nodes: vec![y] });
                }
                let run = self.layout.last_mut().unwrap();
                run.gates.push(gate.clone());
                run.n_nodes.push(n_far);
                run.p_nodes.push(p_far);
                self.used[n] = true;
                self.used[p] = true;
                if self.walk(pos + 1) {
                    return true;
                }
                self.used[n] = false;
                self.used[p] = false;
                let run = self.layout.last_mut().unwrap();
                run.gates.pop();
                run.n_nodes.pop();
                run.p_nodes.pop();
                if new_run {
                    self.layout.pop();
                }
            }
            false
        }
    }

    fn realise(net: &Network, seq: &[String], runs: usize) -> Layout {
        let mut ranked: Vec<String> = vec!["VSS".into(), "VDD".into(), net.output.clone()];
        ranked.extend(net.internal.iter().cloned());
        for d in &net.devices {
            for name in [&d.source, &d.drain] {
                if !ranked.contains(name) {
                    ranked.push(name.clone());
                }
            }
        }
        let mut walk = Realise { net, seq, runs, ranked, used: vec![false; net.devices.len()], layout: Vec::new() };
        assert!(walk.walk(0), "{seq:?} can't be realised in {runs} runs");
        Layout { runs: walk.layout }
    }

    fn check_optimal(line: &str) -> Layout {
        let (net, lay) = layout_of(line);
        let (r, seq) = brute_force(&net);
        assert_eq!(lay.runs.len(), r, "{}: run count", line);
        assert_eq!(lay.gate_sequence(), seq, "{}: lexicographic choice", line);
        assert_eq!(lay, realise(&net, &seq, r), "{}: runs and run starts", line);
        lay
    }

    #[test]
    fn parse_good() {
        let e = parse("Y=~(A&B&C&D);").unwrap();
        assert_eq!(
            e,
            Expression {
                output: "Y".into(),
                inverted: true,
                tree: Node::And(vec![inp("A"), inp("B"), inp("C"), inp("D")])
            }
        );
        let e = parse("Andor=A&(B|C);").unwrap();
        assert!(!e.inverted);
        assert_eq!(e.tree, Node::And(vec![inp("A"), Node::Or(vec![inp("B"), inp("C")])]));
        let e = parse("  Y = ~ ( ( A & B ) | C ) ;  ").unwrap();
        assert_eq!(e.tree, Node::Or(vec![Node::And(vec![inp("A"), inp("B")]), inp("C")]));
        // & binds tighter than |.
        assert_eq!(parse("Y=~(A&B|C);").unwrap(), parse("Y=~((A&B)|C);").unwrap());
        // Flattening and redundant parentheses.
        assert_eq!(parse("Y=~(((A&B))&(C&D));").unwrap(), parse("Y=~(A&B&C&D);").unwrap());
        assert_eq!(parse("Y=~A;").unwrap().tree, inp("A"));
        assert_eq!(parse("out_1=~(in_a|B2);").unwrap().output, "out_1");
        // Display round trip.
        for s in ["Y=~(A&B&C&D);", "Andor=A&(B|C);", "Y=~((A&B)|C);", "Y=~((A|B)&(C|D));", "Y=~A;", "Z=A;"] {
            assert_eq!(parse(s).unwrap().to_string(), s);
        }
    }

    #[test]
    fn parse_errors() {
        use ExprError::*;
        let e = |s: &str| parse(s).unwrap_err();
        assert_eq!(e("Y~(A&B);"), NoEquals);
        assert_eq!(e("Y=~(A&B)"), NoSemicolon { col: 9 });
        assert_eq!(e("Y=~(A&B;"), UnclosedOpen { col: 4 });
        assert_eq!(e("Y=~((A&B);"), UnclosedOpen { col: 4 });
        assert_eq!(e("Y=~(A&B));"), UnmatchedClose { col: 9 });
        assert_eq!(e("Y=A)&(B;"), UnmatchedClose { col: 4 });
        assert_eq!(e("Y=~(A^B);"), UnknownChar { col: 6, ch: '^' });
        assert_eq!(e("Y=!(A&B);"), UnknownChar { col: 3, ch: '!' });
        assert_eq!(e("Y=;"), EmptyRight { col: 3 });
        assert_eq!(e("Y= ~ ;"), EmptyRight { col: 6 });
        assert_eq!(e("Y=~(A&Y);"), InputIsOutput { name: "Y".into(), col: 7 });
        assert_eq!(e("Y=~(A&~B);"), MisplacedNot { col: 7 });
        assert_eq!(e("Y=(~A);"), MisplacedNot { col: 4 });
        assert_eq!(e("~Y=A;"), MisplacedNot { col: 1 });
        assert_eq!(e("Y=~~A;"), MisplacedNot { col: 4 });
        assert_eq!(e("Y=~A&B;"), NotScope { col: 3 });
        assert_eq!(e("Y=~(A)&(B);"), NotScope { col: 3 });
        assert_eq!(e("Y=~(a&A);"), InputSpelling { name: "A".into(), first: "a".into(), first_col: 5, col: 7 });
        assert_eq!(
            e("Y=~(A&B|b&C);"),
            InputSpelling { name: "b".into(), first: "B".into(), first_col: 7, col: 9 }
        );
        assert_eq!(e("Y=~(A&B); C"), TextAfterSemicolon { col: 11 });
        assert_eq!(e("=A;"), MissingOutput { col: 1 });
        assert!(matches!(e("Y=A&&B;"), Unexpected { col: 5, .. }));
        assert!(matches!(e("Y=~();"), Unexpected { col: 5, .. }));
        assert!(matches!(e("Y=~(A B);"), Unexpected { col: 7, .. }));
        assert!(matches!(e("Y=A&;"), Unexpected { col: 5, .. }));
        assert!(matches!(e("Y Z=A;"), Unexpected { col: 3, .. }));
        assert!(matches!(e("Y=A=B;"), Unexpected { col: 4, .. }));
        assert!(matches!(e("Y=~(1A&B);"), BadName { col: 5, .. }));
        assert!(matches!(e("Y=~(VDD&B);"), ReservedName { col: 5, .. }));
        assert!(matches!(e("Y=~(n1&B);"), ReservedName { col: 5, .. }));
        assert!(matches!(e("Y=A&Y_n;"), ReservedName { col: 5, .. }));
        assert!(parse("Y=~(A&Y_n);").is_ok()); // no internal net when inverted
        // Messages name the column and the reason.
        assert!(e("Y=~(A^B);").to_string().contains("column 6"));
        assert!(e("Y=~(a&A);").to_string().contains("is spelt `a` at column 5"));
        // An input used twice, spelt alike, is an expression of the syntax.
        assert!(parse("Y=~(A&B&A);").is_ok());
        assert!(e("Y=~(A&~B);").to_string().contains("only allowed right after `=`"));
    }

    #[test]
    fn nand4_networks() {
        let net = networks(&parse("Y=~(A&B&C&D);").unwrap());
        assert_eq!(net.inputs, ["A", "B", "C", "D"]);
        assert_eq!(net.internal, ["n1", "n2", "n3"]);
        let nmos: Vec<&Device> = net.devices.iter().filter(|d| d.kind == Kind::N).collect();
        let pmos: Vec<&Device> = net.devices.iter().filter(|d| d.kind == Kind::P).collect();
        assert_eq!(nmos.len(), 4);
        assert_eq!(pmos.len(), 4);
        // Series chain Y -A- n1 -B- n2 -C- n3 -D- VSS (drain up, source down).
        let chain = ["Y", "n1", "n2", "n3", "VSS"];
        for (i, d) in nmos.iter().enumerate() {
            assert_eq!(d.name, format!("MN{}", i));
            assert_eq!((d.drain.as_str(), d.source.as_str()), (chain[i], chain[i + 1]));
        }
        for (i, d) in pmos.iter().enumerate() {
            assert_eq!(d.name, format!("MP{}", i));
            assert_eq!((d.source.as_str(), d.drain.as_str()), ("VDD", "Y"));
        }
    }

    #[test]
    fn nand4_order() {
        let lay = check_optimal("Y=~(A&B&C&D);");
        assert_eq!(lay.runs.len(), 1);
        let run = &lay.runs[0];
        assert_eq!(run.gates, ["A", "B", "C", "D"]);
        assert_eq!(run.n_nodes, ["Y", "n1", "n2", "n3", "VSS"]);
        assert_eq!(run.p_nodes, ["VDD", "Y", "VDD", "Y", "VDD"]);
        let n: Vec<bool> = (0..5).map(|i| contacted(run, Kind::N, i)).collect();
        let p: Vec<bool> = (0..5).map(|i| contacted(run, Kind::P, i)).collect();
        assert_eq!(n, [true, false, false, false, true]);
        assert_eq!(p, [true; 5]);
    }

    #[test]
    fn small_gates_one_run() {
        for line in [
            "Y=~(A|B);",
            "Y=~((A&B)|C);",
            "Y=~((A|B)&(C|D));",
            "Y=~((A&B)|(C&D));",
            "Y=~(A&(B|C));",
            "Y=~((A|B)&C);",
            "Y=~((A&B)|C|D);",
            "Y=~A;",
        ] {
            let lay = check_optimal(line);
            assert_eq!(lay.runs.len(), 1, "{}", line);
        }
        let lay = check_optimal("Y=~(A|B);");
        let run = &lay.runs[0];
        assert_eq!(run.n_nodes, ["VSS", "Y", "VSS"]);
        assert_eq!(run.p_nodes, ["VDD", "p1", "Y"]);
        assert!(!contacted(run, Kind::P, 1));
    }

    #[test]
    fn junction_nodes_stay_contacted() {
        // NMOS: Y -(A||B)- nj1 -C- VSS; nj1 meets three devices.
        let net = networks(&parse("Y=~((A|B)&C);").unwrap());
        assert_eq!(net.internal, ["nj1", "p1"]);
        let lay = check_optimal("Y=~((A|B)&C);");
        for run in &lay.runs {
            for i in 0..run.n_nodes.len() {
                if run.n_nodes[i] == "nj1" {
                    assert!(contacted(run, Kind::N, i));
                }
            }
        }
    }

    #[test]
    fn andor_two_stage() {
        let net = networks(&parse("Andor=A&(B|C);").unwrap());
        assert_eq!(net.inputs, ["A", "B", "C"]);
        assert_eq!(net.internal[0], "Andor_n");
        let inv_n = net.devices.iter().find(|d| d.kind == Kind::N && d.gate == "Andor_n").unwrap();
        assert_eq!((inv_n.drain.as_str(), inv_n.source.as_str()), ("Andor", "VSS"));
        let inv_p = net.devices.iter().find(|d| d.kind == Kind::P && d.gate == "Andor_n").unwrap();
        assert_eq!((inv_p.source.as_str(), inv_p.drain.as_str()), ("VDD", "Andor"));
        assert_eq!(net.devices.len(), 8);
        // The NMOS graph has four odd-degree nets (Andor, VSS, nj1, Andor_n),
        // so no single Euler trail exists: two runs are needed.
        let lay = check_optimal("Andor=A&(B|C);");
        assert_eq!(lay.runs.len(), 2);
        assert_eq!(lay.gate_sequence().len(), 4);
        // A single inverting stage that needs a diffusion break: both graphs
        // have an Euler trail, but no trail order is common to both.
        let lay = check_optimal("Y=~(A&(B|C)&(D|E));");
        assert_eq!(lay.runs.len(), 2);
        check_optimal("Y=~(A|(B&C)|(D&E));");
        // Non-inverted buffer: two inverters.
        let lay = check_optimal("Z=A;");
        assert_eq!(lay.gate_sequence(), ["A", "Z_n"]);
    }

    #[test]
    fn larger_gates_are_optimal() {
        for line in [
            "Y=~((A&B)|(C&D)|(E&F));",
            "Y=~((A|B)&(C|D)&(E|F));",
            "Y=~((A&B&C)|(D&E));",
            "Y=~(((A|B)&C)|D);",
            "Y=~((A|(B&C))&(D|E));",
            "Y=~((A&B)|(C&D)|E|F);",
            "Y=A|B;",
            "Y=(A&B)|(C&D);",
        ] {
            check_optimal(line);
        }
    }

    #[test]
    fn run_cuts_and_starts_follow_the_rule() {
        // Sequences with more than one way to cut them into their fewest runs, or to start a run
        for line in ["Y=(A&B)|A;", "Y=~(A|(B&C)|C);", "Y=(A&B)|(B|A);", "Y=(A|B|A)&(B|A);"] {
            check_optimal(line);
        }
    }

    #[test]
    fn repeated_inputs_get_a_column_per_use() {
        // Majority (carry) of three: each input is used twice.
        let net = networks(&parse("Co=(A&B)|(B&C)|(C&A);").unwrap());
        assert_eq!(net.inputs, ["A", "B", "C"]);
        for input in ["A", "B", "C"] {
            for kind in [Kind::N, Kind::P] {
                let uses = net.devices.iter().filter(|d| d.gate == input && d.kind == kind).count();
                assert_eq!(uses, 2, "{input} {kind:?}");
            }
        }
        assert_eq!(net.devices.len(), 14);
        let lay = check_optimal("Co=(A&B)|(B&C)|(C&A);");
        assert_eq!(lay.gate_sequence().iter().filter(|g| *g == "A").count(), 2);
        // The inverted carry of Exercise 6.3 and other gates with a shared input
        for line in [
            "F=~(A&B|C&(A|B));",
            "Y=~((A|B)&(B|C)&(C|A));",
            "Y=~(A&(B|D)|C&D);",
            "Y=~(A&B|A&C);",
            "Y=~(A&B&A);",
            "Y=~(A|A);",
        ] {
            let lay = check_optimal(line);
            assert_eq!(lay.runs.len(), 1, "{line}");
        }
        // A used twice in series: two NMOS between Y and VSS, two PMOS side by side
        let lay = check_optimal("Y=~(A&A);");
        assert_eq!(lay.gate_sequence(), ["A", "A"]);
        assert_eq!(lay.runs[0].n_nodes, ["VSS", "n1", "Y"]);
        assert!(!contacted(&lay.runs[0], Kind::N, 1));
    }

    #[test]
    fn fewest_run_orders_start_with_order_and_hold_no_mirror() {
        for line in ["Y=~((A|B)&(C|D));", "F=~(A&B|C&(A|B));", "Andor=A&(B|C);", "Y=~(A&B&C&D);"] {
            let net = networks(&parse(line).unwrap());
            let all = fewest_run_orders(&net, DEFAULT_SEARCH_LIMIT, 1000).unwrap();
            assert!(!all.more, "{line}");
            assert_eq!(all.layouts[0], order(&net).unwrap(), "{line}");
            let runs = all.layouts[0].runs.len();
            for (i, a) in all.layouts.iter().enumerate() {
                validate_layout(&net, a).unwrap();
                check_contacts(&net, a);
                assert_eq!(a.runs.len(), runs, "{line}: only the fewest runs");
                for b in &all.layouts[i + 1..] {
                    assert!(a != b && mirrored(a) != *b, "{line}: {a:?} twice");
                }
            }
        }
        // The cap, one below and at the count
        let net = networks(&parse("Y=~((A|B)&(C|D));").unwrap());
        let count = fewest_run_orders(&net, DEFAULT_SEARCH_LIMIT, 1000).unwrap().layouts.len();
        assert_eq!(count, 4);
        let capped = fewest_run_orders(&net, DEFAULT_SEARCH_LIMIT, count - 1).unwrap();
        assert_eq!((capped.layouts.len(), capped.more), (count - 1, true));
        let exact = fewest_run_orders(&net, DEFAULT_SEARCH_LIMIT, count).unwrap();
        assert_eq!((exact.layouts.len(), exact.more), (count, false));
        assert_eq!(fewest_run_orders(&net, 2, 1000), Err(ExprError::SearchLimit { limit: 2 }));
    }

    #[test]
    fn orders_with_one_run_more_hold_exactly_that_many() {
        let net = networks(&parse("Y=~(A&B);").unwrap());
        assert_eq!(fewest_runs(&net, DEFAULT_SEARCH_LIMIT), Ok(1));
        let fewest = orders_with_runs(&net, 1, DEFAULT_SEARCH_LIMIT, 1000).unwrap();
        assert_eq!(fewest, fewest_run_orders(&net, DEFAULT_SEARCH_LIMIT, 1000).unwrap());
        let more = orders_with_runs(&net, 2, DEFAULT_SEARCH_LIMIT, 1000).unwrap();
        assert_eq!((more.layouts.len(), more.more), (16, false));
        for (i, a) in more.layouts.iter().enumerate() {
            validate_layout(&net, a).unwrap();
            assert_eq!(a.runs.len(), 2);
            for b in &more.layouts[i + 1..] {
                assert!(a != b && mirrored(a) != *b, "{a:?} twice");
            }
        }
        // none below the fewest or past one run a column
        for runs in [0, 3] {
            assert_eq!(orders_with_runs(&net, runs, DEFAULT_SEARCH_LIMIT, 1000).unwrap().layouts, []);
        }
        // past the fewest the search bound ends the list instead of failing
        let cut = orders_with_runs(&net, 2, 12, 1000).unwrap();
        assert!(cut.more && cut.layouts.len() < 16, "{}", cut.layouts.len());
        assert_eq!(orders_with_runs(&net, 1, 2, 1000), Err(ExprError::SearchLimit { limit: 2 }));
    }

    #[test]
    fn a_series_net_met_twice_in_a_run_is_contacted() {
        // Only a plain series net that the run meets once, between its two devices, goes bare.
        let run = Run {
            gates: vec!["A".into(), "B".into(), "C".into()],
            n_nodes: vec!["n1".into(), "Y".into(), "n1".into(), "VSS".into()],
            p_nodes: vec!["VDD".into(), "p1".into(), "Y".into(), "VDD".into()],
        };
        assert!(contacted(&run, Kind::N, 2), "n1 also stands at the run's start");
        assert!(!contacted(&run, Kind::P, 1), "p1 stands once");
        let run = Run {
            gates: vec!["A".into(), "B".into(), "C".into(), "D".into()],
            n_nodes: vec!["VSS".into(), "n1".into(), "Y".into(), "n1".into(), "VSS".into()],
            p_nodes: vec!["VDD".into(); 5],
        };
        assert!(contacted(&run, Kind::N, 1) && contacted(&run, Kind::N, 3), "n1 stands twice inside the run");
    }

    #[test]
    fn validate_rejects_corruption() {
        let (net, lay) = layout_of("Y=~((A&B)|C);");
        let mut bad = lay.clone();
        bad.runs[0].n_nodes.swap(0, 1);
        assert!(validate_layout(&net, &bad).is_err());
        let mut bad = lay.clone();
        bad.runs[0].gates.swap(0, 1);
        assert!(validate_layout(&net, &bad).is_err());
        let mut bad = lay.clone();
        bad.runs[0].gates.pop();
        bad.runs[0].n_nodes.pop();
        bad.runs[0].p_nodes.pop();
        assert!(matches!(validate_layout(&net, &bad), Err(ExprError::BadLayout(m)) if m.contains("not placed")));
        let mut bad = lay.clone();
        bad.runs.push(lay.runs[0].clone()); // every device twice
        assert!(validate_layout(&net, &bad).is_err());
        let mut bad = lay.clone();
        bad.runs[0].p_nodes.push("VDD".into());
        assert!(validate_layout(&net, &bad).is_err());
        // One use of a repeated input placed twice and the other left out
        let (net, lay) = layout_of("Y=~(A&B|A&C);");
        let run = &lay.runs[0];
        let first = run.gates.iter().position(|g| g == "A").unwrap();
        let second = run.gates.iter().rposition(|g| g == "A").unwrap();
        let mut bad = lay.clone();
        bad.runs[0].n_nodes[second] = run.n_nodes[first].clone();
        bad.runs[0].n_nodes[second + 1] = run.n_nodes[first + 1].clone();
        assert!(validate_layout(&net, &bad).is_err());
    }

    #[test]
    fn search_bound_is_an_error() {
        let net = networks(&parse("Y=~((A&B)|(C&D)|(E&F));").unwrap());
        assert_eq!(order_with_limit(&net, 3), Err(ExprError::SearchLimit { limit: 3 }));

        // An inverter's order search visits one state, the empty placement, and the walk over its
        // orders then tries four run starts (either end of the NMOS with either end of the PMOS).
        // Two of the four layouts are mirror images of the other two.
        let inverter = networks(&parse("Y=~A;").unwrap());
        assert!(order_with_limit(&inverter, 1).is_ok());
        assert_eq!(order_with_limit(&inverter, 0), Err(ExprError::SearchLimit { limit: 0 }));
        assert_eq!(fewest_run_orders(&inverter, 5, 32).unwrap().layouts.len(), 2);
        assert_eq!(fewest_run_orders(&inverter, 4, 32), Err(ExprError::SearchLimit { limit: 4 }));
        // An NMOS with no PMOS of its gate is not an orderable network.
        let mut bad = net.clone();
        let mut extra = bad.devices[0].clone();
        extra.name = "MNX".into();
        bad.devices.push(extra);
        assert!(matches!(order(&bad), Err(ExprError::BadNetwork(_))));
    }

    // Every spelling of a name in upper and lower case letters
    fn spellings(name: &str) -> Vec<String> {
        let mut out = vec![String::new()];
        for c in name.chars() {
            let cases = if c.is_ascii_alphabetic() {
                vec![c.to_ascii_lowercase(), c.to_ascii_uppercase()]
            } else {
                vec![c]
            };
            out = out.iter().flat_map(|head| cases.iter().map(move |c| format!("{head}{c}"))).collect();
        }
        out
    }

    #[test]
    fn reserved_names_are_refused_in_every_spelling() {
        for name in ["vdd", "vss", "n1", "p1", "nj1", "pj1", "n0", "p07", "nj12", "pj305"] {
            for spelling in spellings(name) {
                for (line, col) in [
                    (format!("Y=~(A&{spelling});"), 7),
                    (format!("Y=A|{spelling};"), 5),
                    (format!("{spelling}=~(A&B);"), 1),
                    (format!("{spelling}=A|B;"), 1),
                ] {
                    match parse(&line) {
                        Err(ExprError::ReservedName { name, col: found, .. }) => {
                            assert_eq!((name.as_str(), found), (spelling.as_str(), col), "{line}")
                        }
                        other => panic!("{line} gave {other:?}"),
                    }
                }
            }
        }
    }

    #[test]
    fn input_named_like_the_output_is_refused_in_every_spelling() {
        for output in ["Y", "Ab", "out_1"] {
            for spelling in spellings(output) {
                for (line, col) in [
                    (format!("{output}=~(C&{spelling});"), output.len() + 6),
                    (format!("{output}=C|{spelling};"), output.len() + 4),
                ] {
                    assert_eq!(parse(&line), Err(ExprError::InputIsOutput { name: spelling.clone(), col }), "{line}");
                }
            }
        }
    }

    #[test]
    fn stage_net_is_refused_in_every_spelling() {
        // OUT_n exists only between the two stages of a non-inverted expression
        for output in ["Y", "ab"] {
            for spelling in spellings(&format!("{output}_n")) {
                let line = format!("{output}=C|{spelling};");
                match parse(&line) {
                    Err(ExprError::ReservedName { name, col, .. }) => {
                        assert_eq!((name.as_str(), col), (spelling.as_str(), output.len() + 4), "{line}")
                    }
                    other => panic!("{line} gave {other:?}"),
                }
                assert!(parse(&format!("{output}=~(C|{spelling});")).is_ok(), "{spelling}");
            }
        }
    }

    #[test]
    fn names_just_past_the_reserved_ones_are_taken() {
        for name in [
            "n", "p", "nj", "pj", "nja", "pjx", "n1a", "p1_", "nj1x", "pj_1", "n_1", "pn1", "njp2", "jn1", "pjj1",
            "vd", "vdd1", "vss_", "avss", "Y1", "YY", "Y_", "Yn", "Y_m", "Y_n1", "_1",
        ] {
            for spelling in spellings(name) {
                for line in [format!("Y=~(A&{spelling});"), format!("Y=A|{spelling};")] {
                    let net = networks(&parse(&line).unwrap_or_else(|e| panic!("{line}: {e}")));
                    assert!(net.inputs.contains(&spelling), "{line}");
                }
                if !name.starts_with('Y') {
                    assert!(parse(&format!("{spelling}=~(A&B);")).is_ok(), "{spelling}");
                    assert!(parse(&format!("{spelling}=A|B;")).is_ok(), "{spelling}");
                }
            }
        }
    }

    #[test]
    fn names_hold_only_word_characters() {
        use ExprError::*;
        for (line, error) in [
            ("Y=~(A&1B);", BadName { col: 7, text: "1B".into() }),
            ("Y=~(A&0);", BadName { col: 7, text: "0".into() }),
            ("1Y=~(A&B);", BadName { col: 1, text: "1Y".into() }),
            ("Y=~(A&B-1);", UnknownChar { col: 8, ch: '-' }),
            ("Y=~(A&B.1);", UnknownChar { col: 8, ch: '.' }),
            ("Y=~(A&$B);", UnknownChar { col: 7, ch: '$' }),
            ("Y=~(A&B\u{e9});", UnknownChar { col: 8, ch: '\u{e9}' }),
            ("Y-1=~(A&B);", UnknownChar { col: 2, ch: '-' }),
        ] {
            assert_eq!(parse(line), Err(error), "{line}");
        }

        // operator symbols in place of a name
        for symbol in ["&", "|", "~", "=", "(", ")"] {
            for line in [format!("Y=~(A&{symbol}&B);"), format!("{symbol}=A&B;")] {
                assert!(parse(&line).is_err(), "{line}");
            }
        }
    }

    #[test]
    fn networks_refuses_names_that_parse_would_refuse() {
        // An expression built without parse, as by deserialising one
        for (output, input) in [("Y", "pJ1"), ("Y", "Vdd"), ("Y", "y"), ("Y", "y_N"), ("Nj1", "B")] {
            let expression = Expression {
                output: output.into(),
                inverted: false,
                tree: Node::And(vec![inp("A"), inp(input)]),
            };
            let result = std::panic::catch_unwind(|| networks(&expression));
            assert!(result.is_err(), "{expression}");
        }
    }
}
