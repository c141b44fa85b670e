use std::collections::BTreeMap;
use std::fmt::Write as _;
use std::path::{Path, PathBuf};
use std::process::ExitCode;

use urfgen::cell::{self, CellSource};
use urfgen::check::{self, Value};
use urfgen::model::{self, Model};
use urfgen::rules::Rules;
use urfgen::template::Template;
use urfgen::{draw, front, schematic};

const USAGE: &str = "usage:
  urfgen sources CASES.txt --out FOLDER
  urfgen model CELL.toml --template T.toml --out FOLDER
  urfgen draw CELL.toml --template T.toml --model FOLDER --answer ANSWER --gds OUT.gds --lef OUT.lef

A model folder holds orders.txt and one model, order_K.smt2, for each gate order with the fewest
diffusion runs and with one run more, at most 32; the answer names the one that it solves.";

struct Options {
    command: String,
    cell: PathBuf,
    flags: BTreeMap<String, PathBuf>,
}

fn options() -> Result<Options, String> {
    let mut args = std::env::args().skip(1);
    let command = args.next().ok_or(USAGE)?;
    let cell = PathBuf::from(args.next().ok_or(USAGE)?);
    let mut flags = BTreeMap::new();
    while let Some(flag) = args.next() {
        let key = flag.strip_prefix("--").ok_or_else(|| format!("unexpected argument {flag}\n{USAGE}"))?;
        let value = args.next().ok_or_else(|| format!("--{key} needs a value"))?;
        flags.insert(key.to_string(), PathBuf::from(value));
    }
    Ok(Options { command, cell, flags })
}

fn flag<'a>(options: &'a Options, key: &str) -> Result<&'a Path, String> {
    options.flags.get(key).map(|p| p.as_path()).ok_or_else(|| format!("--{key} is missing\n{USAGE}"))
}

/// A gate order as the model folder lists it, with the reason why it can never be drawn where one
/// was found before the solver
struct Order {
    runs: usize,
    topology: model::Topology,
    refused: Option<String>,
}

/// Source, template and rules of a slice, its device widths and its candidate gate orders: those with
/// the fewest diffusion runs, then those with one run more, up to MAX_ORDERS models in all.
struct Slice {
    cell: CellSource,
    template: Template,
    rules: Rules,
    widths: (f64, f64),
    orders: Vec<Order>,
    fewest: usize,
    more: bool,
}

enum Network {
    Expression(String),
    Schematic(schematic::Schematic),
}

impl Network {
    /// Orders with the given run count, or with the fewest
    fn orders(&self, runs: Option<usize>) -> Result<(Vec<model::Topology>, bool), String> {
        let cap = front::MAX_ORDERS;
        match (self, runs) {
            (Network::Expression(line), None) => front::topologies(line, cap),
            (Network::Expression(line), Some(runs)) => front::topologies_with_runs(line, runs, cap),
            (Network::Schematic(drawn), None) => schematic::topologies(drawn, cap),
            (Network::Schematic(drawn), Some(runs)) => schematic::topologies_with_runs(drawn, runs, cap),
        }
    }
}

fn load_slice(options: &Options) -> Result<Slice, String> {
    let cell = CellSource::load(&options.cell)?;
    let template = Template::load(flag(options, "template")?)?;
    let rules = Rules::load(&template.rules_path()?).map_err(|e| e.to_string())?;
    let name = cell.name.clone();
    let (widths, network, place) = match (&cell.expression, &cell.schematic) {
        (Some(line), _) => {
            let widths = (cell.nmos_width.unwrap_or(0.0), cell.pmos_width.unwrap_or(0.0));
            (widths, Network::Expression(line.clone()), name.clone())
        }
        (None, Some(path)) => {
            let text = read(Path::new(path))?;
            let drawn = schematic::parse(&text, &template).map_err(|e| format!("{name}: {path}: {e}"))?;
            if drawn.name != name {
                return Err(format!("{name}: {path} holds subcircuit {}, not {name}", drawn.name));
            }
            let widths = schematic::sizes(&drawn, &template).map_err(|e| format!("{name}: {path}: {e}"))?;
            (widths, Network::Schematic(drawn), format!("{name}: {path}"))
        }
        (None, None) => return Err(format!("{name}: the slice source gives no expression or schematic")),
    };

    // The fewest runs first, then one run more while the cap has room
    let (first, mut more) = network.orders(None).map_err(|e| format!("{place}: {e}"))?;
    let fewest = first.first().map_or(0, |topology| topology.runs.len());
    let mut orders = Vec::new();
    let mut models = 0;
    let mut take = |topologies: Vec<model::Topology>, orders: &mut Vec<Order>| -> Result<bool, String> {
        for topology in topologies {
            if models == front::MAX_ORDERS {
                return Ok(true);
            }
            let refused = model::pad_room(&name, &topology, widths.0, widths.1, &template, &rules)?;
            models += refused.is_none() as usize;
            orders.push(Order { runs: topology.runs.len(), topology, refused });
        }
        Ok(false)
    };
    more |= take(first, &mut orders)?;
    if !more {
        let (next, left_out) = network.orders(Some(fewest + 1)).map_err(|e| format!("{place}: {e}"))?;
        more |= take(next, &mut orders)? | left_out;
    }
    Ok(Slice { cell, template, rules, widths, orders, fewest, more })
}

/// The orders that have a model, in the order of their files order_0.smt2, order_1.smt2 and on
fn modelled(slice: &Slice) -> Vec<&Order> {
    slice.orders.iter().filter(|order| order.refused.is_none()).collect()
}

/// The model of gate order `index` of a slice.
fn build_model(slice: &Slice, index: usize) -> Result<Model, String> {
    let cell = &slice.cell;
    let orders = modelled(slice);
    let order = orders.get(index).ok_or_else(|| {
        format!("{}: there is no gate order {index}; the slice has {} with a model", cell.name, orders.len())
    })?;
    let (nmos, pmos) = slice.widths;
    model::build_with(&cell.name, &order.topology, nmos, pmos, cell.max_sites, &cell.reserved_tracks, &slice.template, &slice.rules)
}

fn runs_text(runs: usize) -> String {
    format!("{runs} run{}", if runs == 1 { "" } else { "s" })
}

/// A run as orders.txt lists it: each diffusion column's net (NMOS/PMOS where they differ) between
/// the gate columns, so that orders of one gate sequence but another pairing or run start differ
fn listing(run: &model::RunSpec) -> String {
    let mut words = Vec::new();
    for (index, column) in run.columns.iter().enumerate() {
        if column.net_n == column.net_p {
            words.push(column.net_n.clone());
        } else {
            words.push(format!("{}/{}", column.net_n, column.net_p));
        }
        if let Some(gate) = run.gates.get(index) {
            words.push(format!("[{gate}]"));
        }
    }
    words.join(" ")
}

fn order_file(index: usize) -> String {
    format!("order_{index}.smt2")
}

/// The index K of a model file named order_K.smt2.
fn order_index(file: &str) -> Option<usize> {
    let digits = file.strip_prefix("order_")?.strip_suffix(".smt2")?;
    if digits.is_empty() || !digits.bytes().all(|b| b.is_ascii_digit()) || (digits.len() > 1 && digits.starts_with('0')) {
        return None;
    }
    digits.parse().ok()
}

fn write(path: &Path, text: &str) -> Result<(), String> {
    if let Some(folder) = path.parent() {
        std::fs::create_dir_all(folder).map_err(|e| format!("{}: {e}", folder.display()))?;
    }
    std::fs::write(path, text).map_err(|e| format!("{}: {e}", path.display()))
}

fn read(path: &Path) -> Result<String, String> {
    std::fs::read_to_string(path).map_err(|e| format!("{}: {e}", path.display()))
}

fn run() -> Result<(), String> {
    let options = options()?;
    match options.command.as_str() {
        "sources" => {
            let list = &options.cell;
            let cells = cell::read_cases(&read(list)?).map_err(|e| format!("{}: {e}", list.display()))?;
            let folder = flag(&options, "out")?;
            for source in &cells {
                write(&folder.join(format!("{}.toml", source.name)), &source.to_toml(&list.display().to_string()))?;
            }
            println!("{}: {} slice sources written to {}", list.display(), cells.len(), folder.display());
        }
        "model" => {
            let slice = load_slice(&options)?;
            let name = &slice.cell.name;
            let folder = flag(&options, "out")?;
            std::fs::create_dir_all(folder).map_err(|e| format!("{}: {e}", folder.display()))?;
            // Models of an earlier run must not stay beside these as candidates.
            for entry in std::fs::read_dir(folder).map_err(|e| format!("{}: {e}", folder.display()))? {
                let path = entry.map_err(|e| format!("{}: {e}", folder.display()))?.path();
                let file = path.file_name().and_then(|f| f.to_str()).unwrap_or("");
                if order_index(file).is_some() || file == "orders.txt" {
                    std::fs::remove_file(&path).map_err(|e| format!("{}: {e}", path.display()))?;
                }
            }
            let mut list = format!(
                "# Gate orders of {name}, one model each, written by urfgen model: those with the fewest diffusion\n\
                 # runs, {}, then those with one run more. solve.py takes one run count at a time, the fewest first,\n\
                 # and goes on to the next only where every model of the first is unsat. Of one run count it keeps\n\
                 # the narrowest answer, then the one with the fewest jumpers, the least wire and the most contacts,\n\
                 # the earlier of equals. An order refused before the solver has no model, and its line gives why.{}\n",
                runs_text(slice.fewest),
                if slice.more { format!("\n# The search had more; only the first {} models are listed.", front::MAX_ORDERS) } else { String::new() }
            );
            let mut index = 0;
            let mut first = None;
            let mut refused = 0;
            for order in &slice.orders {
                let runs: Vec<String> = order.topology.runs.iter().map(listing).collect();
                let runs = runs.join(" | ");
                if let Some(reason) = &order.refused {
                    writeln!(list, "refused  runs {}  {runs}  # {reason}", order.runs).unwrap();
                    if refused == 0 {
                        println!("{name}: order {runs} refused before the solver, because its {reason}");
                    }
                    refused += 1;
                    continue;
                }
                let model = build_model(&slice, index)?;
                write(&folder.join(order_file(index)), &model.to_smt())?;
                writeln!(list, "{}  runs {}  {runs}", order_file(index), order.runs).unwrap();
                first.get_or_insert((model.decls.len(), model.asserts.len()));
                index += 1;
            }
            write(&folder.join("orders.txt"), &list)?;
            let counts: Vec<String> = [slice.fewest, slice.fewest + 1]
                .iter()
                .map(|&runs| {
                    let all = slice.orders.iter().filter(|order| order.runs == runs);
                    let models = all.clone().filter(|order| order.refused.is_none()).count();
                    format!("{models} of {} orders with {}", all.count(), runs_text(runs))
                })
                .collect();
            let first = match first {
                Some((variables, constraints)) => format!("the first model has {variables} variables and {constraints} constraints"),
                None => "there is no model to solve".to_string(),
            };
            println!(
                "{name}: models of {}{}, {refused} orders refused before the solver (orders.txt gives why); {first}",
                counts.join(" and "),
                if slice.more { ", and the search had more" } else { "" },
            );
        }
        "draw" => {
            let slice = load_slice(&options)?;
            let name = &slice.cell.name;
            let folder = flag(&options, "model")?;
            let answer = check::parse_answer(&read(flag(&options, "answer")?)?).map_err(|e| format!("{name}: {e}"))?;

            // An answer that is not sat names no model: its status is the error.
            check::require_sat(&answer).map_err(|e| format!("{name}: {e}"))?;
            let file = answer
                .model
                .clone()
                .ok_or_else(|| format!("{name}: the answer names no model of {}", folder.display()))?;
            let index = order_index(&file)
                .ok_or_else(|| format!("{name}: the answer names model {file}, which is no order_K.smt2"))?;
            let model = build_model(&slice, index)?;

            // Only the model as written is checked, and it must be the one these sources give.
            let path = folder.join(&file);
            let written = read(&path)?;
            if written != model.to_smt() {
                return Err(format!("{name}: {} is stale; run urfgen model again", path.display()));
            }
            let parsed = check::parse_model(&written).map_err(|e| format!("{name}: {e}"))?;
            let assignment = check::check(&parsed, &answer).map_err(|e| format!("{name}: {e}"))?;
            let mut values = BTreeMap::new();
            for (key, value) in &assignment {
                if let Value::Int(number) = value {
                    values.insert(key.clone(), *number);
                }
            }
            let objectives = check::objective_values(&parsed, &assignment);

            let layout = draw::realise(&model, &values, &slice.template)?;
            draw::write_gds(&layout, &slice.template, flag(&options, "gds")?)?;
            draw::write_lef(&layout, &model, &slice.template, flag(&options, "lef")?)?;
            let work = answer.work.as_deref().unwrap_or("not given");
            let order = modelled(&slice)[index];
            let gates: Vec<String> = order.topology.runs.iter().map(listing).collect();
            println!(
                "{name}: checked {} constraints of gate order {index} ({}, {}); {} sites, {} Metal2 jumpers, wire length {} grid units, work used {work}",
                parsed.asserts.len(),
                gates.join(" | "),
                runs_text(order.runs),
                objectives.first().copied().unwrap_or(0),
                objectives.get(1).copied().unwrap_or(0),
                objectives.get(2).copied().unwrap_or(0),
            );
        }
        other => return Err(format!("unknown command {other}\n{USAGE}")),
    }
    Ok(())
}

fn main() -> ExitCode {
    match run() {
        Ok(()) => ExitCode::SUCCESS,
        Err(message) => {
            eprintln!("urfgen: {message}");
            ExitCode::FAILURE
        }
    }
}
