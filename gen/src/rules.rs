use std::collections::BTreeMap;
use std::fmt;
use std::path::Path;

#[derive(Debug)]
pub enum RuleError {
    Read(String, String),
    Garbled(String, String),
    Missing(String),
    OffGrid(String, f64, f64),
}

impl fmt::Display for RuleError {
    fn fmt(&self, f: &mut fmt::Formatter) -> fmt::Result {
        match self {
            RuleError::Read(path, why) => write!(f, "rule file {path}: {why}"),
            RuleError::Garbled(path, why) => write!(f, "rule file {path} is garbled: {why}"),
            RuleError::Missing(key) => write!(f, "rule {key} is missing from the rule file"),
            RuleError::OffGrid(key, value, grid) => {
                write!(f, "rule {key} = {value} um is not a multiple of the {grid} um grid")
            }
        }
    }
}

/// Design rule values by the kit's keys (M1_b, Gat_b, Cnt_f, Mn_b), in um.
#[derive(Debug, Clone)]
pub struct Rules {
    values: BTreeMap<String, f64>,
    pub grid: f64,
}

impl Rules {
    pub fn load(path: &Path) -> Result<Rules, RuleError> {
        let name = path.display().to_string();
        let text = std::fs::read_to_string(path).map_err(|e| RuleError::Read(name.clone(), e.to_string()))?;
        Rules::parse(&text, &name)
    }

    pub fn parse(text: &str, name: &str) -> Result<Rules, RuleError> {
        let json: serde_json::Value =
            serde_json::from_str(text).map_err(|e| RuleError::Garbled(name.to_string(), e.to_string()))?;
        let table = json
            .get("drc_rules")
            .and_then(|v| v.as_object())
            .ok_or_else(|| RuleError::Garbled(name.to_string(), "no drc_rules table".into()))?;
        let mut values = BTreeMap::new();
        for (key, value) in table {
            if let Some(number) = value.as_f64() {
                values.insert(key.clone(), number);
            }
        }
        let grid = *values.get("grid").ok_or_else(|| RuleError::Missing("grid".into()))?;
        if grid <= 0.0 {
            return Err(RuleError::Garbled(name.to_string(), format!("grid {grid}")));
        }
        Ok(Rules { values, grid })
    }

    pub fn um(&self, key: &str) -> Result<f64, RuleError> {
        self.values.get(key).copied().ok_or_else(|| RuleError::Missing(key.to_string()))
    }

    /// A length rule in grid units; it must sit on the grid.
    pub fn grid_units(&self, key: &str) -> Result<i64, RuleError> {
        let value = self.um(key)?;
        to_grid(value, self.grid).ok_or(RuleError::OffGrid(key.to_string(), value, self.grid))
    }

    /// An area rule in square grid units, rounded up.
    pub fn area_units(&self, key: &str) -> Result<i64, RuleError> {
        let value = self.um(key)?;
        Ok((value / (self.grid * self.grid) - 1e-6).ceil() as i64)
    }
}

pub fn to_grid(value: f64, grid: f64) -> Option<i64> {
    let units = value / grid;
    let rounded = units.round();
    if (units - rounded).abs() > 1e-6 {
        None
    } else {
        Some(rounded as i64)
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    const SAMPLE: &str = r#"{ "drc_rules": { "grid": 0.005, "M1_b": 0.18, "Gat_b": 0.18, "Cnt_f": 0.11, "M1_d": 0.09, "odd": 0.0625 } }"#;

    #[test]
    fn reads_keys_in_grid_units() {
        let rules = Rules::parse(SAMPLE, "sample").unwrap();
        assert_eq!(rules.grid_units("M1_b").unwrap(), 36);
        assert_eq!(rules.grid_units("Cnt_f").unwrap(), 22);
        assert_eq!(rules.area_units("M1_d").unwrap(), 3600);
    }

    #[test]
    fn missing_key_is_named() {
        let rules = Rules::parse(SAMPLE, "sample").unwrap();
        let error = rules.grid_units("Mn_b").unwrap_err();
        assert!(matches!(error, RuleError::Missing(ref key) if key == "Mn_b"));
        assert!(error.to_string().contains("Mn_b"));
    }

    #[test]
    fn off_grid_value_fails() {
        let rules = Rules::parse(SAMPLE, "sample").unwrap();
        assert!(matches!(rules.grid_units("odd"), Err(RuleError::OffGrid(..))));
    }

    #[test]
    fn garbled_and_empty_files_fail() {
        assert!(matches!(Rules::parse("{ \"drc_rules\": ", "x"), Err(RuleError::Garbled(..))));
        assert!(matches!(Rules::parse("{ \"other\": {} }", "x"), Err(RuleError::Garbled(..))));
        assert!(matches!(Rules::parse("{ \"drc_rules\": { \"M1_b\": 0.18 } }", "x"), Err(RuleError::Missing(_))));
    }

    #[test]
    fn missing_file_fails() {
        assert!(matches!(Rules::load(Path::new("no/such/rules.json")), Err(RuleError::Read(..))));
    }
}
