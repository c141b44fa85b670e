use std::collections::BTreeMap;
use std::path::{Path, PathBuf};
use std::process::ExitCode;

use urfgen::cell::{self, CellSource};
use urfgen::check::{self, Value};
use urfgen::model::{self, Model};
use urfgen::rules::Rules;
use urfgen::template::Template;
use urfgen::{draw, front};

const USAGE: &str = "usage:
  urfgen sources CASES.txt --out FOLDER
  urfgen model CELL.toml --template T.toml --out MODEL.smt2
  urfgen draw CELL.toml --template T.toml --model MODEL.smt2 --answer ANSWER --gds OUT.gds --lef OUT.lef";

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

/// The model of a slice, built from its source, the template and the kit's rules.
fn build_model(options: &Options) -> Result<(CellSource, Template, Model), String> {
    let cell = CellSource::load(&options.cell)?;
    let template = Template::load(flag(options, "template")?)?;
    let rules = Rules::load(&template.rules_path()?).map_err(|e| e.to_string())?;
    let topology = front::topology(&cell.expression).map_err(|e| format!("{}: {e}", cell.name))?;
    let model = model::build(&cell.name, &topology, cell.nmos_width, cell.pmos_width, cell.max_sites, &template, &rules)?;
    Ok((cell, template, model))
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
            let (cell, _, model) = build_model(&options)?;
            let out = flag(&options, "out")?;
            write(out, &model.to_smt())?;
            println!("{}: model with {} variables and {} constraints", cell.name, model.decls.len(), model.asserts.len());
        }
        "draw" => {
            let (cell, template, model) = build_model(&options)?;
            let name = &cell.name;

            // Only the model as written is checked, and it must be the one these sources give.
            let written = read(flag(&options, "model")?)?;
            if written != model.to_smt() {
                return Err(format!("{name}: {} is stale; run urfgen model again", flag(&options, "model")?.display()));
            }
            let parsed = check::parse_model(&written).map_err(|e| format!("{name}: {e}"))?;
            let answer = check::parse_answer(&read(flag(&options, "answer")?)?).map_err(|e| format!("{name}: {e}"))?;
            let assignment = check::check(&parsed, &answer).map_err(|e| format!("{name}: {e}"))?;
            let mut values = BTreeMap::new();
            for (key, value) in &assignment {
                if let Value::Int(number) = value {
                    values.insert(key.clone(), *number);
                }
            }
            let objectives = check::objective_values(&parsed, &assignment);

            let layout = draw::realise(&model, &values, &template)?;
            draw::write_gds(&layout, &template, flag(&options, "gds")?)?;
            draw::write_lef(&layout, &model, &template, flag(&options, "lef")?)?;
            let rlimit = answer.rlimit.map_or("n/a".to_string(), |r| r.to_string());
            println!(
                "{name}: checked {} constraints; {} sites, wire length {} grid units, rlimit used {rlimit}",
                parsed.asserts.len(),
                objectives.first().copied().unwrap_or(0),
                objectives.get(1).copied().unwrap_or(0),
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
