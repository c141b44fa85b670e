use std::collections::BTreeMap;
use std::path::Path;

use gds21::{GdsBoundary, GdsElement, GdsLibrary, GdsPoint, GdsStruct, GdsTextElem, GdsUnits};
use lef21::{
    LefDecimal, LefGeometry, LefLayerGeometries, LefLibrary, LefMacro, LefMacroClass, LefPin, LefPinDirection,
    LefPinUse, LefPoint, LefPort, LefShape, LefSymmetry,
};

use crate::model::{Model, Role, VDD, VSS};
use crate::template::{grid, Template};

/// A finished rectangle in nm.
#[derive(Debug, Clone, PartialEq)]
pub struct Drawn {
    pub layer: &'static str,
    pub net: Option<String>,
    pub rect: [i64; 4],
    pub role: Role,
}

pub struct Layout {
    pub name: String,
    pub width_nm: i64,
    pub height_nm: i64,
    pub shapes: Vec<Drawn>,
    pub labels: Vec<(String, i64, i64)>,
}

/// Turns a checked assignment into rectangles, adding the fixed parts of the template.
pub fn realise(model: &Model, values: &BTreeMap<String, i64>, template: &Template) -> Result<Layout, String> {
    let nm = (model.grid_um * 1000.0).round() as i64;
    let scale = |r: [i64; 4]| [r[0] * nm, r[1] * nm, r[2] * nm, r[3] * nm];
    let mut shapes = Vec::new();
    for shape in &model.shapes {
        if let Some(when) = &shape.when {
            match values.get(when) {
                Some(0) => continue,
                Some(1) => {}
                other => return Err(format!("{}: {when} is {other:?}, not 0 or 1", model.name)),
            }
        }
        let rect = shape.rect.eval(values)?;
        if rect[0] >= rect[2] || rect[1] >= rect[3] {
            return Err(format!("{}: empty {} shape {:?}", model.name, shape.layer, rect));
        }
        match &shape.role {
            Role::ContactStack { count, pitch } => {
                let count = *values.get(count).ok_or_else(|| format!("no value for {count}"))?;
                let size = rect[2] - rect[0];
                for i in 0..count {
                    let y = rect[1] + i * pitch;
                    shapes.push(Drawn {
                        layer: "Cont",
                        net: shape.net.clone(),
                        rect: scale([rect[0], y, rect[2], y + size]),
                        role: Role::Plain,
                    });
                }
            }
            role => shapes.push(Drawn { layer: shape.layer, net: shape.net.clone(), rect: scale(rect), role: role.clone() }),
        }
    }
    let width = model.width.eval(values)? * nm;
    let height = model.height * nm;
    let um = |value: f64, what: &str| grid(value, 0.001, what);

    // Ties under the rails, implants and wells, as on the kit's rows
    let tie = um(template.ties.activ_half, "ties.activ_half")?;
    let cont = um(template.ties.contact_offset, "ties.contact_offset")?;
    let site = um(template.site.width, "site.width")?;
    let cont_half = model.contact * nm / 2;
    for (net, y) in [(VSS, 0), (VDD, height)] {
        shapes.push(Drawn { layer: "Activ", net: Some(net.into()), rect: [0, y - tie, width, y + tie], role: Role::Plain });
        let mut x = cont;
        while x + cont_half <= width {
            shapes.push(Drawn {
                layer: "Cont",
                net: Some(net.into()),
                rect: [x - cont_half, y - cont_half, x + cont_half, y + cont_half],
                role: Role::Plain,
            });
            x += site;
        }
    }
    let wells = &template.wells;
    let past = um(wells.psd_past_side, "wells.psd_past_side")?;
    let tie_psd = um(wells.psd_tie_half, "wells.psd_tie_half")?;
    shapes.push(Drawn { layer: "pSD", net: None, rect: [-past, -tie_psd, width + past, tie_psd], role: Role::Plain });
    shapes.push(Drawn {
        layer: "pSD",
        net: None,
        rect: [-past, um(wells.psd_pmos_bottom, "wells.psd_pmos_bottom")?, width + past, um(wells.psd_pmos_top, "wells.psd_pmos_top")?],
        role: Role::Plain,
    });
    let nwell_past = um(wells.nwell_past_side, "wells.nwell_past_side")?;
    shapes.push(Drawn {
        layer: "NWell",
        net: Some(VDD.into()),
        rect: [
            -nwell_past,
            um(wells.nwell_bottom, "wells.nwell_bottom")?,
            width + nwell_past,
            height + um(wells.nwell_over_top, "wells.nwell_over_top")?,
        ],
        role: Role::Plain,
    });
    shapes.push(Drawn { layer: "prBoundary", net: None, rect: [0, 0, width, height], role: Role::Plain });

    // Pin shapes on every Metal1 piece of a signal net, and the rails of the supplies
    let pin_nets: Vec<&str> = model.pins.iter().map(|p| p.name.as_str()).collect();
    let mut pin_shapes = Vec::new();
    for shape in &shapes {
        if shape.layer != "Metal1" {
            continue;
        }
        if let Some(net) = &shape.net {
            let supply = net == VDD || net == VSS;
            if pin_nets.contains(&net.as_str()) && (!supply || shape.role == Role::Rail) {
                pin_shapes.push(Drawn { layer: "Metal1_pin", net: Some(net.clone()), rect: shape.rect, role: Role::Plain });
            }
        }
    }
    shapes.extend(pin_shapes);

    let mut labels = Vec::new();
    for label in &model.labels {
        labels.push((label.net.clone(), label.x.eval(values)? * nm, label.y.eval(values)? * nm));
    }
    Ok(Layout { name: model.name.clone(), width_nm: width, height_nm: height, shapes, labels })
}

pub fn write_gds(layout: &Layout, template: &Template, path: &Path) -> Result<(), String> {
    let mut library = GdsLibrary::new(&layout.name);
    library.units = GdsUnits::new(1e-3, 1e-9);
    let mut cell = GdsStruct::new(&layout.name);
    for shape in &layout.shapes {
        let (layer, datatype) = template.layer(shape.layer);
        let [x0, y0, x1, y1] = shape.rect.map(|v| v as i32);
        cell.elems.push(GdsElement::GdsBoundary(GdsBoundary {
            layer,
            datatype,
            xy: GdsPoint::vec(&[(x0, y0), (x1, y0), (x1, y1), (x0, y1), (x0, y0)]),
            ..Default::default()
        }));
    }
    let (layer, texttype) = template.layer("Metal1_text");
    for (net, x, y) in &layout.labels {
        cell.elems.push(GdsElement::GdsTextElem(GdsTextElem {
            string: net.clone(),
            layer,
            texttype,
            xy: GdsPoint::new(*x as i32, *y as i32),
            ..Default::default()
        }));
    }
    library.structs.push(cell);
    if let Some(folder) = path.parent() {
        std::fs::create_dir_all(folder).map_err(|e| format!("{}: {e}", folder.display()))?;
    }
    library.save(path).map_err(|e| format!("writing {}: {e:?}", path.display()))
}

fn decimal(nm: i64) -> LefDecimal {
    LefDecimal::new(nm, 3)
}

fn rect(r: [i64; 4]) -> LefGeometry {
    LefGeometry::Shape(LefShape::Rect(LefPoint::new(decimal(r[0]), decimal(r[1])), LefPoint::new(decimal(r[2]), decimal(r[3]))))
}

pub fn write_lef(layout: &Layout, model: &Model, template: &Template, path: &Path) -> Result<(), String> {
    let mut cell = LefMacro::new(&layout.name);
    cell.class = Some(LefMacroClass::Core { tp: None });
    cell.origin = Some(LefPoint::new(decimal(0), decimal(0)));
    cell.size = Some((decimal(layout.width_nm), decimal(layout.height_nm)));
    cell.symmetry = Some(vec![LefSymmetry::X, LefSymmetry::Y]);
    cell.site = Some(template.site.name.clone());
    let metal = |layer: &str, net: &str, rail_only: Option<bool>| -> Vec<LefGeometry> {
        layout
            .shapes
            .iter()
            .filter(|s| s.layer == layer && s.net.as_deref() == Some(net))
            .filter(|s| rail_only.map_or(true, |want| (s.role == Role::Rail) == want))
            .map(|s| rect(s.rect))
            .collect()
    };
    for pin in &model.pins {
        let supply = pin.name == VDD || pin.name == VSS;
        let geometries = metal("Metal1", &pin.name, if supply { Some(true) } else { None });
        if geometries.is_empty() {
            return Err(format!("{}: pin {} has no Metal1", layout.name, pin.name));
        }
        let mut lef_pin = LefPin { name: pin.name.clone(), ..Default::default() };
        lef_pin.direction = Some(match pin.direction {
            "INPUT" => LefPinDirection::Input,
            "OUTPUT" => LefPinDirection::Output { tristate: false },
            _ => LefPinDirection::Inout,
        });
        lef_pin.use_ = Some(match pin.usage {
            "POWER" => LefPinUse::Power,
            "GROUND" => LefPinUse::Ground,
            _ => LefPinUse::Signal,
        });
        let mut layers = vec![LefLayerGeometries { layer_name: "Metal1".into(), geometries, ..Default::default() }];
        let jumpers = if supply { Vec::new() } else { metal("Metal2", &pin.name, None) };
        if !jumpers.is_empty() {
            layers.push(LefLayerGeometries { layer_name: "Metal2".into(), geometries: jumpers, ..Default::default() });
        }
        lef_pin.ports = vec![LefPort { class: None, layers }];
        cell.pins.push(lef_pin);
    }
    let mut blocked = metal("Metal1", VDD, Some(false));
    blocked.extend(metal("Metal1", VSS, Some(false)));
    let mut jumpers = Vec::new();
    for shape in &layout.shapes {
        if let Some(net) = &shape.net {
            if model.pins.iter().any(|p| &p.name == net) {
                continue;
            }
            match shape.layer {
                "Metal1" => blocked.push(rect(shape.rect)),
                "Metal2" => jumpers.push(rect(shape.rect)),
                _ => {}
            }
        }
    }
    if !blocked.is_empty() {
        cell.obs.push(LefLayerGeometries { layer_name: "Metal1".into(), geometries: blocked, ..Default::default() });
    }
    if !jumpers.is_empty() {
        cell.obs.push(LefLayerGeometries { layer_name: "Metal2".into(), geometries: jumpers, ..Default::default() });
    }
    let mut library = LefLibrary::new();
    library.version = Some(LefDecimal::new(58, 1));
    library.macros.push(cell);
    let text = library.to_string().map_err(|e| format!("writing {}: {e:?}", path.display()))?;
    let text = mend_macro_line(&text, &layout.name)?;
    if let Some(folder) = path.parent() {
        std::fs::create_dir_all(folder).map_err(|e| format!("{}: {e}", folder.display()))?;
    }
    std::fs::write(path, text).map_err(|e| format!("writing {}: {e}", path.display()))
}

/// lef21 0.2.0 writes `MACRO NAME ;`, which the LEF reference does not allow and OpenROAD's
/// reader rejects, discarding the whole file. We drop the semicolon after lef21 has written.
pub fn mend_macro_line(text: &str, name: &str) -> Result<String, String> {
    let wanted = format!("MACRO {name}");
    let mut found = 0;
    let lines: Vec<String> = text
        .lines()
        .map(|line| {
            let words: Vec<&str> = line.split_whitespace().collect();
            if words.first() == Some(&"MACRO") {
                found += 1;
                if words == ["MACRO", name, ";"] || words == ["MACRO", name] {
                    return wanted.clone();
                }
            }
            line.to_string()
        })
        .collect();
    if found != 1 || !lines.contains(&wanted) {
        return Err(format!("{name}: the LEF writer gave {found} MACRO lines, expected exactly one for {name}"));
    }
    Ok(lines.join("\n") + "\n")
}

#[cfg(test)]
mod tests {
    use super::{mend_macro_line, realise, write_lef};
    use crate::geom::{Lin, Rect};
    use crate::model::{Model, PinSpec, Role, Shape};
    use crate::template::Template;
    use std::collections::BTreeMap;
    use std::path::Path;

    /// A slice of one site holding one Metal2 jumper that the variable `on` switches
    fn switched() -> (Model, Template) {
        let root = concat!(env!("CARGO_MANIFEST_DIR"), "/..");
        let template = Template::load(&Path::new(root).join("tech/slice_template.toml")).unwrap();
        let mut model = Model::default();
        model.name = "switched".into();
        model.width = Lin::constant(96);
        model.height = 756;
        model.grid_um = 0.005;
        model.contact = 32;
        let rect = Rect::fixed(38, 100, 58, 300);
        model.shapes.push(Shape { layer: "Metal2", net: Some("Y".into()), rect, role: Role::Plain, when: Some("on".into()) });
        (model, template)
    }

    #[test]
    fn switched_shape_is_drawn_only_where_on() {
        let (model, template) = switched();
        let metal2 = |on: i64| {
            let values = BTreeMap::from([("on".to_string(), on)]);
            realise(&model, &values, &template).unwrap().shapes.iter().filter(|s| s.layer == "Metal2").count()
        };
        assert_eq!(metal2(1), 1);
        assert_eq!(metal2(0), 0);
    }

    #[test]
    fn switch_other_than_0_or_1_or_missing_stops() {
        let (model, template) = switched();
        let error = realise(&model, &BTreeMap::from([("on".to_string(), 2)]), &template).err().unwrap();
        assert!(error.contains("on is Some(2)"), "{error}");
        assert!(realise(&model, &BTreeMap::new(), &template).is_err());
    }

    #[test]
    fn pin_metal_stays_out_of_the_obstructions() {
        let (mut model, template) = switched();
        model.pins.push(PinSpec { name: "Y".into(), direction: "OUTPUT", usage: "SIGNAL" });
        for (net, rect) in [("Y", Rect::fixed(30, 100, 66, 300)), ("n1", Rect::fixed(30, 400, 66, 500))] {
            model.shapes.push(Shape { layer: "Metal1", net: Some(net.into()), rect, role: Role::Plain, when: None });
        }
        let layout = realise(&model, &BTreeMap::from([("on".to_string(), 1)]), &template).unwrap();
        let path = std::env::temp_dir().join(format!("urfgen_obstructions_{}.lef", std::process::id()));
        write_lef(&layout, &model, &template, &path).unwrap();
        let text = std::fs::read_to_string(&path).unwrap();
        std::fs::remove_file(&path).unwrap();
        let obstructions = &text[text.find("OBS").expect("n1 is an obstruction")..];
        assert_eq!(obstructions.matches("RECT").count(), 1, "{obstructions}");
        assert!(obstructions.contains("0.150 2.000 0.330 2.500"), "{obstructions}");
    }

    #[test]
    fn semicolon_after_macro_name_is_dropped() {
        let text = "VERSION 5.8 ; \nMACRO urf_nand4_1 ; \n    CLASS CORE  ;\nEND urf_nand4_1 \nEND LIBRARY \n";
        let mended = mend_macro_line(text, "urf_nand4_1").unwrap();
        assert_eq!(mended.lines().nth(1), Some("MACRO urf_nand4_1"));
        assert_eq!(mended.lines().count(), 5);
        assert!(mended.contains("    CLASS CORE  ;"));
    }

    #[test]
    fn line_without_semicolon_is_kept() {
        let text = "VERSION 5.8 ;\nMACRO urf_nand4_1\nEND urf_nand4_1\n";
        assert_eq!(mend_macro_line(text, "urf_nand4_1").unwrap(), text);
    }

    #[test]
    fn missing_or_other_macro_fails() {
        assert!(mend_macro_line("VERSION 5.8 ;\nEND LIBRARY\n", "urf_nand4_1").is_err());
        assert!(mend_macro_line("MACRO urf_nand3_1 ;\n", "urf_nand4_1").is_err());
        assert!(mend_macro_line("MACRO urf_nand4_1 ;\nMACRO urf_nand4_1 ;\n", "urf_nand4_1").is_err());
    }

    #[test]
    fn shape_of_no_width_stops_the_drawing() {
        let (mut model, template) = switched();
        let on = BTreeMap::from([("on".to_string(), 1)]);
        model.shapes[0].rect = Rect::fixed(38, 100, 39, 300);
        assert!(realise(&model, &on, &template).is_ok());
        model.shapes[0].rect = Rect::fixed(38, 100, 38, 300);
        let error = realise(&model, &on, &template).err().unwrap();
        assert!(error.contains("empty Metal2 shape"), "{error}");
    }

    #[test]
    fn contact_stack_draws_its_count_at_its_pitch() {
        let (mut model, template) = switched();
        let role = Role::ContactStack { count: "count".into(), pitch: 68 };
        let rect = Rect::fixed(30, 100, 62, 132);
        model.shapes.push(Shape { layer: "Cont", net: Some("Y".into()), rect, role, when: None });
        let values = BTreeMap::from([("on".to_string(), 0), ("count".to_string(), 3)]);
        let layout = realise(&model, &values, &template).unwrap();
        let drawn: Vec<[i64; 4]> =
            layout.shapes.iter().filter(|s| s.layer == "Cont" && s.net.as_deref() == Some("Y")).map(|s| s.rect).collect();
        assert_eq!(drawn, [[150, 500, 310, 660], [150, 840, 310, 1000], [150, 1180, 310, 1340]]);
    }

    #[test]
    fn tie_contact_may_end_on_the_slice_edge() {
        // A tie contact centred 0.40 um into a slice of one 0.48 um site ends on its right edge
        let (model, mut template) = switched();
        let values = BTreeMap::from([("on".to_string(), 0)]);
        let ties = |template: &Template| {
            let layout = realise(&model, &values, template).unwrap();
            layout.shapes.iter().filter(|s| s.layer == "Cont" && s.net.as_deref() == Some("VSS")).count()
        };
        template.ties.contact_offset = 0.40;
        assert_eq!(ties(&template), 1);
        template.ties.contact_offset = 0.405;
        assert_eq!(ties(&template), 0);
    }

    #[test]
    fn lef_size_is_the_slice_and_supply_strips_are_obstructions() {
        let (mut model, template) = switched();
        model.pins.push(PinSpec { name: "VDD".into(), direction: "INOUT", usage: "POWER" });
        for (rect, role) in [(Rect::fixed(0, 734, 96, 778), Role::Rail), (Rect::fixed(30, 600, 62, 756), Role::Plain)] {
            model.shapes.push(Shape { layer: "Metal1", net: Some("VDD".into()), rect, role, when: None });
        }
        let layout = realise(&model, &BTreeMap::from([("on".to_string(), 0)]), &template).unwrap();
        let path = std::env::temp_dir().join(format!("urfgen_supply_{}.lef", std::process::id()));
        write_lef(&layout, &model, &template, &path).unwrap();
        let text = std::fs::read_to_string(&path).unwrap();
        std::fs::remove_file(&path).unwrap();
        assert!(text.contains("SIZE 0.480 BY 3.780 ;"), "{text}");
        let obstructions = &text[text.find("OBS").expect("the VDD strip is an obstruction")..];
        assert_eq!(obstructions.matches("RECT").count(), 1, "{obstructions}");
        assert!(obstructions.contains("0.150 3.000 0.310 3.780"), "{obstructions}");
    }
}
