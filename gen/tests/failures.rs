// urfgen end to end on bad inputs: each stops with a non-zero exit and a message, the good input passes.

use std::path::{Path, PathBuf};
use std::process::{Command, Output};
use std::sync::OnceLock;

const ROOT: &str = concat!(env!("CARGO_MANIFEST_DIR"), "/..");
const GOOD: &str = "Y=~(A|B);";

fn root() -> PathBuf {
    PathBuf::from(ROOT)
}

fn template() -> PathBuf {
    root().join("tech/slice_template.toml")
}

/// An empty folder of this test's own
fn folder(name: &str) -> PathBuf {
    let path = PathBuf::from(env!("CARGO_TARGET_TMPDIR")).join("failures").join(name);
    let _ = std::fs::remove_dir_all(&path);
    std::fs::create_dir_all(&path).unwrap();
    path
}

fn urfgen(args: &[&Path]) -> Output {
    Command::new(env!("CARGO_BIN_EXE_urfgen")).args(args).output().expect("urfgen runs")
}

fn python() -> PathBuf {
    let path = root().join(".venv/bin/python");
    assert!(path.exists(), "{} is missing; make venv makes it", path.display());
    path
}

fn solve_command(model: &Path, answer: &Path, limit: &str) -> Command {
    let mut command = Command::new(python());
    command.arg(root().join("solver/solve.py")).args([model, answer]).args(["--limit", limit, "--seed", "1", "--later-lp"]);
    command
}

fn solve(model: &Path, answer: &Path, limit: &str) -> Output {
    solve_command(model, answer, limit).output().expect("solve.py runs")
}

fn write_cell(dir: &Path, expression: &str, max_sites: i64) -> PathBuf {
    write_sized_cell(dir, expression, "0.74", "1.12", max_sites)
}

fn write_sized_cell(dir: &Path, expression: &str, nmos: &str, pmos: &str, max_sites: i64) -> PathBuf {
    let path = dir.join("case.toml");
    let text = format!(
        "name = \"case_gate\"\nexpression = \"{expression}\"\nnmos_width = {nmos}\npmos_width = {pmos}\nmax_sites = {max_sites}\n"
    );
    std::fs::write(&path, text).unwrap();
    path
}

/// The folder of the cell's candidate models
fn models(dir: &Path) -> PathBuf {
    dir.join("case_model")
}

fn model(dir: &Path, cell: &Path, template: &Path) -> Output {
    urfgen(&[Path::new("model"), cell, Path::new("--template"), template, Path::new("--out"), &models(dir)])
}

fn draw(dir: &Path, cell: &Path, answer: &Path) -> Output {
    urfgen(&[
        Path::new("draw"),
        cell,
        Path::new("--template"),
        &template(),
        Path::new("--model"),
        &models(dir),
        Path::new("--answer"),
        answer,
        Path::new("--gds"),
        &dir.join("case.gds"),
        Path::new("--lef"),
        &dir.join("case.lef"),
    ])
}

fn passes(output: &Output) {
    assert!(output.status.success(), "expected a pass, got {}", String::from_utf8_lossy(&output.stderr));
}

fn fails(output: &Output, needles: &[&str]) {
    let message = String::from_utf8_lossy(&output.stderr);
    assert!(!output.status.success(), "expected a failure naming {needles:?}, got exit 0");
    assert_eq!(output.status.code(), Some(1), "{message}");
    for needle in needles {
        assert!(message.contains(needle), "message {message:?} does not name {needle:?}");
    }
}

/// The good gate at this width, modelled and solved in a folder of its own
fn model_and_solve(name: &str, max_sites: i64, limit: &str) -> (PathBuf, PathBuf, PathBuf) {
    let dir = folder(name);
    let cell = write_cell(&dir, GOOD, max_sites);
    passes(&model(&dir, &cell, &template()));
    let answer = dir.join("case.answer");
    passes(&solve(&models(&dir), &answer, limit));
    (dir, cell, answer)
}

/// The good gate's model and solved answer, made once for every test
fn solved() -> &'static (PathBuf, String) {
    static SOLVED: OnceLock<(PathBuf, String)> = OnceLock::new();
    SOLVED.get_or_init(|| {
        let (dir, _, answer) = model_and_solve("solved", 6, "60");
        (dir, std::fs::read_to_string(answer).unwrap())
    })
}

/// A folder holding the good cell and its model, with the answer text given
fn with_answer(name: &str, text: &str) -> (PathBuf, PathBuf, PathBuf) {
    let (solved_dir, _) = solved();
    let dir = folder(name);
    let cell = dir.join("case.toml");
    std::fs::copy(solved_dir.join("case.toml"), &cell).unwrap();
    std::fs::create_dir_all(models(&dir)).unwrap();
    for entry in std::fs::read_dir(models(solved_dir)).unwrap() {
        let path = entry.unwrap().path();
        std::fs::copy(&path, models(&dir).join(path.file_name().unwrap())).unwrap();
    }
    let answer = dir.join("case.answer");
    std::fs::write(&answer, text).unwrap();
    (dir, cell, answer)
}

/// The first objective of an answer, the width in sites
/// The objective values of an answer, in objective order
fn objectives_of(answer: &str) -> Vec<i64> {
    let mut values: Vec<(usize, i64)> = answer
        .lines()
        .filter_map(|line| line.strip_prefix("objective "))
        .map(|rest| {
            let (index, value) = rest.split_once(' ').unwrap();
            (index.parse().unwrap(), value.parse().unwrap())
        })
        .collect();
    values.sort();
    assert!(values.iter().enumerate().all(|(k, (index, _))| k == *index), "{values:?}");
    values.into_iter().map(|(_, value)| value).collect()
}

fn value_of(answer: &str, name: &str) -> i64 {
    let prefix = format!("value {name} ");
    let line = answer.lines().find(|line| line.starts_with(&prefix)).unwrap();
    line[prefix.len()..].parse().unwrap()
}

#[test]
fn good_answer_is_drawn() {
    let (_, text) = solved();
    let (dir, cell, answer) = with_answer("good", text);
    passes(&draw(&dir, &cell, &answer));
    assert!(dir.join("case.gds").exists());
    assert!(std::fs::read_to_string(dir.join("case.lef")).unwrap().contains("MACRO case_gate\n"));
}

#[test]
fn bad_expressions_name_the_fault() {
    let cases: &[(&str, &[&str])] = &[
        ("Y~(A|B);", &["no `=`"]),
        ("Y=~(A|B)", &["column 9", "missing `;`"]),
        ("Y=~(A|B;", &["column 4", "unbalanced parentheses"]),
        ("Y=~(A|B));", &["column 9", "unbalanced parentheses"]),
        ("Y=~(A^B);", &["column 6", "unknown character or operator `^`"]),
        ("Y=~(A+B);", &["column 6", "OR is written `|`"]),
        ("Y=;", &["column 3", "empty right side"]),
        ("Y=~(A|Y);", &["column 7", "same name as the output"]),
        ("Y=~(A|~B);", &["column 7", "`~` is only allowed right after `=`"]),
        ("Y=~A|B;", &["column 3", "`~` negates the whole right side"]),
    ];
    for (index, (expression, needles)) in cases.iter().enumerate() {
        let dir = folder(&format!("expression_{index}"));
        let cell = write_cell(&dir, expression, 6);
        let output = model(&dir, &cell, &template());
        fails(&output, needles);
        assert!(String::from_utf8_lossy(&output.stderr).contains("case_gate"), "{expression}: no cell name");
    }
    let dir = folder("expression_good");
    passes(&model(&dir, &write_cell(&dir, GOOD, 6), &template()));
}

#[test]
fn bad_slice_sources_fail() {
    let dir = folder("source");
    fails(&model(&dir, &dir.join("absent.toml"), &template()), &["absent.toml"]);
    let cell = dir.join("case.toml");
    std::fs::write(&cell, "name = \"case_gate\"\nexpression = \"Y=~(A|B);\"\n").unwrap();
    fails(&model(&dir, &cell, &template()), &["missing field"]);
    fails(&model(&dir, &write_cell(&dir, GOOD, 0), &template()), &["max_sites must be at least 1"]);

    // 1.00 and 1.64 um fill the rows from nmos_bottom to pmos_top, so the two Activ meet
    let devices = urfgen::template::Template::load(&template()).unwrap().devices;
    assert!((devices.pmos_top - devices.nmos_bottom - 2.64).abs() < 1e-9);
    let meeting = write_sized_cell(&dir, "Y=~(A&B);", "1.00", "1.64", 6);
    fails(&model(&dir, &meeting, &template()), &["case_gate", "NMOS and PMOS Activ overlap"]);
    let apart = write_sized_cell(&dir, "Y=~(A&B);", "1.00", "1.635", 6);
    passes(&model(&dir, &apart, &template()));
}

/// A copy of the project's template whose rule file is the one given
fn template_with_rules(dir: &Path, rules: &Path) -> PathBuf {
    let text = std::fs::read_to_string(template()).unwrap();
    let line = text.lines().find(|line| line.starts_with("rules = ")).unwrap();
    let path = dir.join("template.toml");
    std::fs::write(&path, text.replace(line, &format!("rules = \"{}\"", rules.display()))).unwrap();
    path
}

#[test]
fn missing_or_garbled_rule_file_stops() {
    let dir = folder("rules");
    let cell = write_cell(&dir, GOOD, 6);
    let absent = dir.join("nokit_rules.json");
    fails(&model(&dir, &cell, &template_with_rules(&dir, &absent)), &["nokit_rules.json"]);

    let garbled = dir.join("garbled.json");
    std::fs::write(&garbled, "{ \"drc_rules\": { \"grid\": 0.005, ").unwrap();
    fails(&model(&dir, &cell, &template_with_rules(&dir, &garbled)), &["garbled.json"]);

    let short = dir.join("short.json");
    std::fs::write(&short, "{ \"drc_rules\": { \"grid\": 0.005, \"Cnt_a\": 0.16 } }").unwrap();
    fails(&model(&dir, &cell, &template_with_rules(&dir, &short)), &["pSD_c"]);

    let rules = urfgen::template::Template::load(&template()).unwrap().rules_path().unwrap();
    passes(&model(&dir, &cell, &template_with_rules(&dir, &rules)));
}

#[test]
fn missing_or_garbled_template_stops() {
    let dir = folder("template");
    let cell = write_cell(&dir, GOOD, 6);
    fails(&model(&dir, &cell, &dir.join("absent.toml")), &["template", "absent.toml"]);
    let garbled = dir.join("garbled.toml");
    std::fs::write(&garbled, "[site\nname = ").unwrap();
    fails(&model(&dir, &cell, &garbled), &["template", "garbled.toml"]);
    let text = std::fs::read_to_string(template()).unwrap();
    let no_layer = dir.join("no_layer.toml");
    std::fs::write(&no_layer, text.replace("Metal1_pin = [8, 2]", "")).unwrap();
    fails(&model(&dir, &cell, &no_layer), &["Metal1_pin"]);
}

#[test]
fn answer_status_other_than_sat_stops() {
    let (_, text) = solved();
    for (status, needle) in [("unsat", "unsat"), ("unknown", "unknown"), ("limit", "work limit")] {
        let changed = text.replacen("status sat", &format!("status {status}"), 1);
        let (dir, cell, answer) = with_answer(&format!("status_{status}"), &changed);
        fails(&draw(&dir, &cell, &answer), &["case_gate", needle]);
        assert!(!dir.join("case.gds").exists(), "a {status} answer was drawn");
    }
}

#[test]
fn missing_or_out_of_range_value_stops() {
    let (_, text) = solved();
    let missing: String = text.lines().filter(|line| !line.starts_with("value sites ")).map(|line| format!("{line}\n")).collect();
    let (dir, cell, answer) = with_answer("missing_value", &missing);
    fails(&draw(&dir, &cell, &answer), &["case_gate", "sites"]);

    // sites is declared from 1 to max_sites = 6
    let sites = value_of(text, "sites");
    let over = text.replace(&format!("value sites {sites}\n"), "value sites 7\n");
    let (dir, cell, answer) = with_answer("over_range", &over);
    fails(&draw(&dir, &cell, &answer), &["case_gate", "range_sites"]);
    let under = text.replace(&format!("value sites {sites}\n"), "value sites 0\n");
    let (dir, cell, answer) = with_answer("under_range", &under);
    fails(&draw(&dir, &cell, &answer), &["case_gate", "range_sites"]);
}

#[test]
fn garbled_or_missing_answer_stops() {
    let (_, text) = solved();
    let cut = &text[..text.len() / 2];
    let cut = &cut[..cut.rfind(' ').unwrap()];
    for (name, changed) in [
        ("cut", cut.to_string()),
        ("word", text.replacen("value ", "valeu ", 1)),
        ("empty", String::new()),
        ("binary", "\u{0}\u{1}status".to_string()),
    ] {
        let (dir, cell, answer) = with_answer(&format!("garbled_{name}"), &changed);
        fails(&draw(&dir, &cell, &answer), &["case_gate"]);
    }
    let (dir, cell, _) = with_answer("absent_answer", text);
    fails(&draw(&dir, &cell, &dir.join("absent.answer")), &["absent.answer"]);
}

#[test]
fn solver_unsat_and_work_limit_stop_the_draw() {
    // One site holds no two-input gate, and a millionth of a work unit solves nothing
    for (name, max_sites, limit, status, needle) in
        [("unsat", 1, "60", "unsat", "unsat"), ("limit", 6, "0.000001", "limit", "work limit")]
    {
        let (dir, cell, answer) = model_and_solve(name, max_sites, limit);
        assert!(std::fs::read_to_string(&answer).unwrap().starts_with(&format!("status {status}\n")));
        fails(&draw(&dir, &cell, &answer), &["case_gate", needle]);
    }
}

#[test]
fn answer_must_name_a_model_of_the_folder() {
    let (_, text) = solved();
    assert!(text.contains("\nmodel order_0.smt2\n"), "the good gate's first order is sat");
    let unnamed: String = text.lines().filter(|line| !line.starts_with("model ")).map(|line| format!("{line}\n")).collect();
    for (name, changed, needle) in [
        ("unnamed", unnamed, "names no model"),
        ("beyond", text.replace("model order_0.smt2", "model order_31.smt2"), "no gate order 31"),
        ("other_file", text.replace("model order_0.smt2", "model case.smt2"), "no order_K.smt2"),
        ("leading_zero", text.replace("model order_0.smt2", "model order_00.smt2"), "no order_K.smt2"),
        ("twice", text.replace("model order_0.smt2", "model order_0.smt2\nmodel order_1.smt2"), "second model line"),
    ] {
        let (dir, cell, answer) = with_answer(&format!("model_{name}"), &changed);
        fails(&draw(&dir, &cell, &answer), &["case_gate", needle]);
        assert!(!dir.join("case.gds").exists(), "an answer naming no true model was drawn ({name})");
    }
}

#[test]
fn answer_of_one_order_breaks_the_other() {
    // Order 1's own answer, named as its model, is drawn
    let (_, text) = solved();
    let (dir, cell, answer) = with_answer("model_other_order", text);
    let own = dir.join("order_1.answer");
    passes(&solve(&models(&dir).join("order_1.smt2"), &own, "60"));
    let own = std::fs::read_to_string(own).unwrap().replacen("status sat\n", "status sat\nmodel order_1.smt2\n", 1);
    std::fs::write(&answer, &own).unwrap();
    passes(&draw(&dir, &cell, &answer));
    std::fs::remove_file(dir.join("case.gds")).unwrap();

    // The same answer with order 0's values wherever order 0 has the variable. The two orders wire
    // their nets differently, so the checker must find a broken constraint of order 1, not a foreign
    // or missing variable.
    let mixed: String = own
        .lines()
        .map(|line| match line.strip_prefix("value ").and_then(|rest| rest.split_once(' ')) {
            Some((name, _)) if text.contains(&format!("\nvalue {name} ")) => {
                format!("value {name} {}\n", value_of(text, name))
            }
            _ => format!("{line}\n"),
        })
        .collect();
    assert_ne!(mixed, own);
    std::fs::write(&answer, &mixed).unwrap();
    let output = draw(&dir, &cell, &answer);
    fails(&output, &["case_gate", "is violated"]);
    assert!(!dir.join("case.gds").exists());
}

#[test]
fn stale_model_stops() {
    let (_, text) = solved();
    let (dir, cell, answer) = with_answer("stale", text);
    let model_path = models(&dir).join("order_0.smt2");
    let changed = std::fs::read_to_string(&model_path).unwrap().replacen("(check-sat)", "(assert true)\n(check-sat)", 1);
    std::fs::write(&model_path, changed).unwrap();
    fails(&draw(&dir, &cell, &answer), &["case_gate", "stale"]);
    std::fs::remove_file(&model_path).unwrap();
    fails(&draw(&dir, &cell, &answer), &["order_0.smt2"]);
}

#[test]
fn a_second_model_leaves_no_stale_candidates() {
    // A gate with 32 models, then one with fewer, written to the same folder
    let dir = folder("rewrite");
    passes(&model(&dir, &write_cell(&dir, "Y=~((A|B)&(C|D));", 10), &template()));
    assert!(models(&dir).join("order_31.smt2").exists());
    passes(&model(&dir, &write_cell(&dir, "Y=~(A&B);", 6), &template()));
    let listing = std::fs::read_to_string(models(&dir).join("orders.txt")).unwrap();
    let mut listed: Vec<String> =
        listing.lines().filter(|line| line.starts_with("order_")).map(|line| line.split_whitespace().next().unwrap().to_string()).collect();
    let mut files: Vec<String> = std::fs::read_dir(models(&dir))
        .unwrap()
        .map(|entry| entry.unwrap().file_name().to_string_lossy().into_owned())
        .filter(|file| file.ends_with(".smt2"))
        .collect();
    listed.sort();
    files.sort();
    assert_eq!(files, listed, "{listing}");
    assert!(listed.len() < 32, "{listing}");
}

#[test]
fn case_list_writes_sources_or_names_the_bad_line() {
    let dir = folder("sources");
    let list = dir.join("cases.txt");
    std::fs::write(&list, "# gates\ncase_nor2 Y=~(A|B); 0.74 1.12 6\ncase_nand2 Y=~(A&B); 0.74 1.12\n").unwrap();
    let out = dir.join("cells");
    fails(&urfgen(&[Path::new("sources"), &list, Path::new("--out"), &out]), &["cases.txt", "line 3"]);
    assert!(!out.join("case_nor2.toml").exists(), "a list with a bad line wrote sources");

    std::fs::write(&list, "case_nor2 Y=~(A|B); 0.74 1.12 6\n").unwrap();
    passes(&urfgen(&[Path::new("sources"), &list, Path::new("--out"), &out]));
    passes(&model(&dir, &out.join("case_nor2.toml"), &template()));
}

#[test]
fn repeated_input_is_parsed_solved_checked_and_drawn() {
    // A used twice: two NMOS and two PMOS on the one net A
    let dir = folder("repeated");
    let cell = write_cell(&dir, "Y=~(A&B|A&C);", 8);
    passes(&model(&dir, &cell, &template()));
    let listing = std::fs::read_to_string(models(&dir).join("orders.txt")).unwrap();
    let orders: Vec<&str> = listing.lines().filter(|line| line.contains("  runs 1  ")).collect();
    assert_eq!(orders.len(), 4, "{listing}");
    assert!(orders.iter().all(|line| line.matches('A').count() == 2), "{listing}");

    // Each order solved alone gives its objectives; the folder must take the least, compared in
    // objective order (the width first), and the earlier of equals
    let alone: Vec<(PathBuf, std::process::Child)> = (0..orders.len())
        .map(|k| {
            let answer = dir.join(format!("alone_{k}.answer"));
            let child = solve_command(&models(&dir).join(format!("order_{k}.smt2")), &answer, "60")
                .stdout(std::process::Stdio::null())
                .spawn()
                .expect("solve.py runs");
            (answer, child)
        })
        .collect();
    let mut objectives = Vec::new();
    for (answer, mut child) in alone {
        assert!(child.wait().unwrap().success());
        let text = std::fs::read_to_string(answer).unwrap();
        objectives.push(if text.starts_with("status sat\n") { Some(objectives_of(&text)) } else { None });
    }
    let least = objectives.iter().flatten().min().expect("some order is sat");
    let expected = objectives.iter().position(|values| values.as_ref() == Some(least)).unwrap();

    let answer = dir.join("case.answer");
    passes(&solve(&models(&dir), &answer, "60"));
    let text = std::fs::read_to_string(&answer).unwrap();
    assert!(text.contains(&format!("\nmodel order_{expected}.smt2\n")), "objectives {objectives:?}: {}", &text[..200.min(text.len())]);
    let output = draw(&dir, &cell, &answer);
    passes(&output);
    let sequence = orders[expected].split_whitespace().skip(3).collect::<Vec<_>>().join(" ");
    let named = format!("gate order {expected} ({sequence}, 1 run)");
    assert!(String::from_utf8_lossy(&output.stdout).contains(&named), "{named}");
    let lef = std::fs::read_to_string(dir.join("case.lef")).unwrap();
    for pin in ["A", "B", "C", "Y"] {
        assert_eq!(lef.matches(&format!("PIN {pin} \n")).count(), 1, "pin {pin}");
    }
}

// The second wiring layer

/// A slice source naming a schematic, in a folder of its own
fn write_schematic_cell(dir: &Path, name: &str, schematic: &Path, max_sites: i64) -> PathBuf {
    let path = dir.join("case.toml");
    let text = format!("name = \"{name}\"\nschematic = \"{}\"\nmax_sites = {max_sites}\n", schematic.display());
    std::fs::write(&path, text).unwrap();
    path
}

#[test]
fn leaf_needs_the_second_wiring_layer() {
    // Every model of the leaf, with one more assertion that turns off every jumper and poly bridge
    let dir = folder("leaf_one_layer");
    let cell = write_schematic_cell(&dir, "urf_tgmux2_1", &root().join("cdl/urf_tgmux2_1.cdl"), 7);
    passes(&model(&dir, &cell, &template()));
    let mut changed = 0;
    for entry in std::fs::read_dir(models(&dir)).unwrap() {
        let path = entry.unwrap().path();
        if path.extension().and_then(|e| e.to_str()) != Some("smt2") {
            continue;
        }
        let text = std::fs::read_to_string(&path).unwrap();
        let switches: Vec<&str> = text
            .lines()
            .filter_map(|line| line.strip_prefix("(declare-const ")?.strip_suffix(" Int)"))
            .filter(|name| {
                let net = name.strip_prefix("jumper_").filter(|rest| !rest.contains('_'));
                let bridge = name.strip_prefix("bridge_").filter(|rest| rest.bytes().all(|b| b.is_ascii_digit()));
                net.is_some() || bridge.is_some()
            })
            .collect();
        assert!(switches.iter().any(|s| s.starts_with("jumper_")), "{}: no jumper", path.display());
        let forbid = format!("(assert (! (= (+ {} 0) 0) :named no_second_layer))\n(check-sat)", switches.join(" "));
        std::fs::write(&path, text.replacen("(check-sat)", &forbid, 1)).unwrap();
        changed += 1;
    }
    assert!(changed > 1, "the leaf has {changed} models");
    let answer = dir.join("case.answer");
    passes(&solve(&models(&dir), &answer, "20"));
    let text = std::fs::read_to_string(&answer).unwrap();
    assert!(text.starts_with("status unsat\n"), "{}", &text[..80.min(text.len())]);
}

const PASS_INVERTER: &str = include_str!("../../tests/cases/schematics/pass_inv.cdl");

#[test]
fn narrower_pairing_is_kept_in_either_listing() {
    use urfgen::model::{build, Topology};
    use urfgen::rules::Rules;
    use urfgen::schematic;
    use urfgen::template::Template;

    let template = Template::load(&template()).unwrap();
    let rules = Rules::load(&template.rules_path().unwrap()).unwrap();
    let drawn = schematic::parse(PASS_INVERTER, &template).unwrap();
    let (nmos, pmos) = schematic::sizes(&drawn, &template).unwrap();
    let (topologies, _) = schematic::topologies(&drawn, 64).unwrap();

    // The pairing that makes the pass pair a transmission gate puts its NMOS (between A and Y) in the
    // split column; the other pairs that NMOS with the inverter's PMOS on S
    let split_nmos = |topology: &Topology| -> Vec<String> {
        let mut found = Vec::new();
        for run in &topology.runs {
            for (index, (net_n, net_p)) in run.gate_nets.iter().enumerate() {
                if net_n != net_p {
                    found.push(format!("{}-{}", run.columns[index].net_n, run.columns[index + 1].net_n));
                }
            }
        }
        found
    };
    let gate_pair = |topology: &&Topology| split_nmos(topology).iter().any(|d| d == "A-Y" || d == "Y-A");
    let (transmission, other): (Vec<&Topology>, Vec<&Topology>) = topologies.iter().partition(gate_pair);
    assert!(!transmission.is_empty() && !other.is_empty(), "both pairings are listed");

    let dir = folder("two_pairings");
    let width = |topology: &Topology, name: &str| -> (String, i64) {
        let text = build("pass_inv", topology, nmos, pmos, 8, &template, &rules).unwrap().to_smt();
        let path = dir.join(format!("{name}.smt2"));
        std::fs::write(&path, &text).unwrap();
        let answer = dir.join(format!("{name}.answer"));
        passes(&solve(&path, &answer, "20"));
        (text, objectives_of(&std::fs::read_to_string(answer).unwrap())[0])
    };

    // The transmission-gate pairing's first order, and the first order of the other pairing that
    // solves to another width
    let (first_text, first_width) = width(transmission[0], "transmission");
    let (second_text, second_width) = other
        .iter()
        .enumerate()
        .map(|(index, topology)| width(topology, &format!("other_{index}")))
        .find(|(_, sites)| *sites != first_width)
        .expect("an order of the other pairing at another width");
    let narrower = if first_width < second_width { &first_text } else { &second_text };

    for (listing, texts) in [("listed_one_way", [&first_text, &second_text]), ("listed_other_way", [&second_text, &first_text])] {
        let folder = dir.join(listing);
        std::fs::create_dir_all(&folder).unwrap();
        for (index, text) in texts.iter().enumerate() {
            std::fs::write(folder.join(format!("order_{index}.smt2")), text).unwrap();
        }
        std::fs::write(folder.join("orders.txt"), "order_0.smt2  runs 1\norder_1.smt2  runs 1\n").unwrap();
        let answer = dir.join(format!("{listing}.answer"));
        passes(&solve(&folder, &answer, "20"));
        let text = std::fs::read_to_string(&answer).unwrap();
        let kept = texts.iter().position(|t| *t == narrower).unwrap();
        assert!(text.contains(&format!("\nmodel order_{kept}.smt2\n")), "{listing}: {}", &text[..120.min(text.len())]);
        assert_eq!(objectives_of(&text)[0], first_width.min(second_width), "{listing}");
    }
}

// Run counts and room for the poly

#[test]
fn orders_list_their_runs_apart() {
    let dir = folder("runs_listed");
    let output = model(&dir, &write_cell(&dir, "Y=~(A&B);", 6), &template());
    passes(&output);
    let printed = String::from_utf8_lossy(&output.stdout);
    assert!(printed.contains("case_gate: models of 2 of 2 orders with 1 run and 16 of 16 orders with 2 runs, 0 orders refused"), "{printed}");
    assert!(!printed.contains("the search had more"), "{printed}");
    let listing = std::fs::read_to_string(models(&dir).join("orders.txt")).unwrap();
    assert!(!listing.contains("The search had more"), "{listing}");
    let lines: Vec<&str> = listing.lines().filter(|line| !line.starts_with('#')).collect();
    assert_eq!(lines[0], "order_0.smt2  runs 1  Y/VDD [A] n1/Y [B] VSS/VDD", "{listing}");
    assert_eq!(lines[2], "order_2.smt2  runs 2  Y/VDD [A] n1/Y | VSS/VDD [B] n1/Y", "{listing}");
    assert_eq!(lines.len(), 18, "{listing}");
}

#[test]
fn tristate_at_full_width_ends_naming_its_split_column() {
    let dir = folder("tristate_refused");
    let text = std::fs::read_to_string(root().join("tests/cases/schematics/tristate.cdl")).unwrap();
    let cdl = dir.join("tristate.cdl");
    std::fs::write(&cdl, text).unwrap();
    let cell = write_schematic_cell(&dir, "tristate", &cdl, 8);
    let output = model(&dir, &cell, &template());
    passes(&output);
    let printed = String::from_utf8_lossy(&output.stdout);
    assert!(printed.contains("split column E/EB (run 1, gate 2) has no room"), "{printed}");
    assert!(printed.contains("there is no model to solve"), "{printed}");
    let listing = std::fs::read_to_string(models(&dir).join("orders.txt")).unwrap();
    assert!(listing.lines().filter(|line| !line.starts_with('#')).all(|line| line.starts_with("refused  runs ")), "{listing}");

    let answer = dir.join("case.answer");
    passes(&solve(&models(&dir), &answer, "20"));
    fails(&draw(&dir, &cell, &answer), &["tristate", "unsat", "refused before the solver", "split column E/EB", "0.140 um short"]);
    assert!(!dir.join("case.gds").exists());
}

#[test]
fn latch_at_full_width_goes_on_to_two_runs() {
    // Both one-run orders are refused, and of the 32 two-run orders listed only 4 have room. The walk
    // over two-run orders stops at its bound, so orders.txt and the summary say that there are more.
    let dir = folder("latch_two_runs");
    let cell = write_schematic_cell(&dir, "latch", &root().join("tests/cases/schematics/latch.cdl"), 10);
    let output = model(&dir, &cell, &template());
    passes(&output);
    let listing = std::fs::read_to_string(models(&dir).join("orders.txt")).unwrap();
    let lines: Vec<&str> = listing.lines().filter(|line| !line.starts_with('#')).collect();
    assert!(lines[..2].iter().all(|line| line.starts_with("refused  runs 1  ")), "{listing}");
    assert!(lines[2].starts_with("order_0.smt2  runs 2  "), "{listing}");
    // its first model has whole gates only
    assert!(!lines[2].split_whitespace().any(|word| word.starts_with('[') && word.contains('/')), "{listing}");

    let listed = |start: &str, runs: usize| {
        listing.lines().filter(|line| line.starts_with(start) && line.contains(&format!("  runs {runs}  "))).count()
    };
    assert_eq!([listed("refused", 1), listed("order_", 1), listed("refused", 2), listed("order_", 2)], [2, 0, 28, 4]);
    assert!(listing.contains("\n# runs, 1 run, then those with one run more."), "{listing}");
    assert!(listing.contains("\n# The search had more; only the first 32 models are listed.\n"), "{listing}");

    let printed = String::from_utf8_lossy(&output.stdout);
    assert_eq!(printed.matches("refused before the solver, because").count(), 1, "{printed}");
    let summary = "latch: models of 0 of 2 orders with 1 run and 4 of 32 orders with 2 runs, and the search had more, \
                   30 orders refused before the solver (orders.txt gives why)";
    assert!(printed.contains(summary), "{printed}");
}

#[test]
fn draw_summary_gives_the_objectives_of_the_answer() {
    let (_, text) = solved();
    let (dir, cell, answer) = with_answer("summary", text);
    let output = draw(&dir, &cell, &answer);
    passes(&output);
    let objectives = objectives_of(text);
    let expected = format!("{} sites, {} Metal2 jumpers, wire length {} grid units", objectives[0], objectives[1], objectives[2]);
    assert!(String::from_utf8_lossy(&output.stdout).contains(&expected), "{expected}");
}
