use serde::Deserialize;
use std::path::Path;

/// A slice source, cells/NAME.toml.
#[derive(Debug, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct CellSource {
    pub name: String,
    pub expression: String,
    pub nmos_width: f64,
    pub pmos_width: f64,
    pub max_sites: i64,
}

impl CellSource {
    pub fn load(path: &Path) -> Result<CellSource, String> {
        let text = std::fs::read_to_string(path).map_err(|e| format!("slice source {}: {e}", path.display()))?;
        let cell: CellSource = toml::from_str(&text).map_err(|e| format!("slice source {}: {e}", path.display()))?;
        if cell.max_sites < 1 {
            return Err(format!("slice source {}: max_sites must be at least 1", path.display()));
        }
        if cell.nmos_width <= 0.0 || cell.pmos_width <= 0.0 {
            return Err(format!("slice source {}: device widths must be positive", path.display()));
        }
        Ok(cell)
    }
}
