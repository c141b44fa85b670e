use serde::Deserialize;
use std::collections::BTreeMap;
use std::path::{Path, PathBuf};

use crate::rules::to_grid;

#[derive(Debug, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Template {
    pub rules: String,
    pub site: Site,
    pub tracks: Tracks,
    pub rails: Rails,
    pub wells: Wells,
    pub ties: Ties,
    pub devices: Devices,
    pub pins: Pins,
    pub layers: BTreeMap<String, [i16; 2]>,
    /// the bit column of the macro, which the column check and the tiler read
    pub column: Column,
}

#[derive(Debug, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Column {
    pub sites: i64,
}

#[derive(Debug, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Site {
    pub name: String,
    pub width: f64,
    pub height: f64,
    pub symmetry: String,
}

#[derive(Debug, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Tracks {
    pub metal1_pitch: f64,
    pub metal2_pitch: f64,
}

#[derive(Debug, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Rails {
    pub width: f64,
    pub layer: String,
}

#[derive(Debug, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Wells {
    pub nwell_bottom: f64,
    pub nwell_over_top: f64,
    pub nwell_past_side: f64,
    pub psd_past_side: f64,
    pub psd_pmos_bottom: f64,
    pub psd_pmos_top: f64,
    pub psd_tie_half: f64,
}

#[derive(Debug, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Ties {
    pub activ_half: f64,
    pub contact_offset: f64,
}

#[derive(Debug, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Devices {
    pub nmos: String,
    pub pmos: String,
    pub length: f64,
    pub nmos_bottom: f64,
    pub pmos_top: f64,
}

#[derive(Debug, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Pins {
    pub metal1_first_track: i64,
    pub metal1_last_track: i64,
}

impl Template {
    pub fn load(path: &Path) -> Result<Template, String> {
        let text = std::fs::read_to_string(path).map_err(|e| format!("template {}: {e}", path.display()))?;
        Template::parse(&text).map_err(|e| format!("template {}: {e}", path.display()))
    }

    pub fn parse(text: &str) -> Result<Template, String> {
        let template: Template = toml::from_str(text).map_err(|e| e.to_string())?;
        for layer in ["Activ", "GatPoly", "Cont", "Metal1", "Metal1_pin", "Metal1_text", "Via1", "Metal2", "pSD", "NWell", "prBoundary"] {
            if !template.layers.contains_key(layer) {
                return Err(format!("layer {layer} is missing"));
            }
        }
        if template.site.width <= 0.0 || template.site.height <= 0.0 {
            return Err("site width and height must be positive".into());
        }
        if template.pins.metal1_first_track > template.pins.metal1_last_track {
            return Err("pins.metal1_first_track is above metal1_last_track".into());
        }
        Ok(template)
    }

    /// The rule file's path, with $PDK_ROOT taken from the environment.
    pub fn rules_path(&self) -> Result<PathBuf, String> {
        let mut path = self.rules.clone();
        if path.contains("$PDK_ROOT") {
            let root = std::env::var("PDK_ROOT").map_err(|_| "PDK_ROOT is not set".to_string())?;
            path = path.replace("$PDK_ROOT", &root);
        }
        Ok(PathBuf::from(path))
    }

    pub fn layer(&self, name: &str) -> (i16, i16) {
        let pair = self.layers[name];
        (pair[0], pair[1])
    }
}

/// A template length in grid units.
pub fn grid(value: f64, grid_um: f64, what: &str) -> Result<i64, String> {
    to_grid(value, grid_um).ok_or_else(|| format!("{what} = {value} um is off the {grid_um} um grid"))
}

#[cfg(test)]
mod tests {
    use super::*;

    fn text() -> String {
        std::fs::read_to_string(concat!(env!("CARGO_MANIFEST_DIR"), "/../tech/slice_template.toml")).unwrap()
    }

    #[test]
    fn reads_the_project_template() {
        let template = Template::parse(&text()).unwrap();
        assert_eq!(template.site.name, "CoreSite");
        assert_eq!(template.layer("Metal1"), (8, 0));
    }

    #[test]
    fn garbled_template_fails() {
        assert!(Template::parse("[site\nname=").is_err());
        let unknown = text().replace("[ties]", "[ties]\nextra = 1");
        assert!(Template::parse(&unknown).unwrap_err().contains("extra"));
        let no_layer = text().replace("pSD = [14, 0]", "");
        assert!(Template::parse(&no_layer).unwrap_err().contains("pSD"));
    }
}
