// The gate case list, its configuration and its hand-written views name the same gates.

use std::path::PathBuf;

const ROOT: &str = concat!(env!("CARGO_MANIFEST_DIR"), "/..");

fn read(path: &str) -> String {
    let full = PathBuf::from(ROOT).join(path);
    std::fs::read_to_string(&full).unwrap_or_else(|e| panic!("{}: {e}", full.display()))
}

#[test]
fn configuration_lists_the_case_list_in_order() {
    let cases = urfgen::cell::read_cases(&read("tests/cases/expressions.txt")).unwrap();
    let names: Vec<&str> = cases.iter().map(|cell| cell.name.as_str()).collect();
    let config: toml::Value = toml::from_str(&read("signoff/urf_gates.toml")).unwrap();
    let listed: Vec<&str> =
        config["library"]["cells"].as_array().unwrap().iter().map(|value| value.as_str().unwrap()).collect();
    assert_eq!(listed, names);
}

#[test]
fn every_gate_has_its_schematic_and_model() {
    for cell in urfgen::cell::read_cases(&read("tests/cases/expressions.txt")).unwrap() {
        let schematic = read(&format!("tests/cases/gates/{}.cdl", cell.name));
        assert!(schematic.contains(&format!(".SUBCKT {} ", cell.name)), "{}", cell.name);
        let model = read(&format!("tests/cases/gates/{}.v", cell.name));
        assert!(model.contains(&format!("module {} (", cell.name)), "{}", cell.name);
        assert!(model.contains(cell.expression.as_deref().unwrap()), "{}: the model's first line names another expression", cell.name);
    }
}
