use std::collections::{BTreeMap, BTreeSet};
use std::fmt::Write;

use crate::geom::{number, Lin, Rect};
use crate::rules::Rules;
use crate::template::{grid, Template};

pub const VDD: &str = "VDD";
pub const VSS: &str = "VSS";

/// One diffusion column between gates (or at a run's end).
#[derive(Debug, Clone)]
pub struct Column {
    pub net_n: String,
    pub net_p: String,
    pub contact_n: bool,
    pub contact_p: bool,
}

/// A run of gates on shared diffusion; columns has one more entry than gates.
#[derive(Debug, Clone)]
pub struct RunSpec {
    /// Gate columns as orders.txt lists them
    pub gates: Vec<String>,
    /// NMOS and PMOS gate net of each gate column; they differ in a split-gate column
    pub gate_nets: Vec<(String, String)>,
    pub columns: Vec<Column>,
}

#[derive(Debug, Clone)]
pub struct Topology {
    pub runs: Vec<RunSpec>,
    pub inputs: Vec<String>,
    pub outputs: Vec<String>,
}

#[derive(Debug, Clone, Copy, PartialEq)]
pub enum Side {
    N,
    P,
}

/// What a drawn shape is, for the drawing and the abstract.
#[derive(Debug, Clone, PartialEq)]
pub enum Role {
    Plain,
    Rail,
    /// Contacts stacked upward from rect.y0 at the given pitch; the count is a variable.
    ContactStack { count: String, pitch: i64 },
}

#[derive(Debug, Clone)]
pub struct Shape {
    pub layer: &'static str,
    pub net: Option<String>,
    pub rect: Rect,
    pub role: Role,
    /// A 0/1 variable; the shape is drawn only where it is 1
    pub when: Option<String>,
}

#[derive(Debug, Clone)]
pub struct Label {
    pub net: String,
    pub x: Lin,
    pub y: Lin,
}

#[derive(Debug, Clone)]
pub struct PinSpec {
    pub name: String,
    pub direction: &'static str,
    pub usage: &'static str,
}

/// The placement model of one slice: variables, named constraints, objectives,
/// and the shapes that the checked answer turns into layout.
#[derive(Debug, Default)]
pub struct Model {
    pub name: String,
    pub decls: Vec<(String, i64, i64)>,
    pub asserts: Vec<(String, String)>,
    pub objectives: Vec<(String, Lin)>,
    pub shapes: Vec<Shape>,
    pub labels: Vec<Label>,
    pub pins: Vec<PinSpec>,
    pub width: Lin,
    pub height: i64,
    pub grid_um: f64,
    /// Contact edge in grid units, for the tie contacts under the rails
    pub contact: i64,
    names: BTreeSet<String>,
    ranges: BTreeMap<String, (i64, i64)>,
    conflicts: Vec<String>,
}

impl Model {
    fn var(&mut self, name: &str, lo: i64, hi: i64) -> Lin {
        self.decls.push((name.to_string(), lo, hi));
        self.ranges.insert(name.to_string(), (lo, hi));
        let range = format!("(and (<= {} {name}) (<= {name} {}))", number(lo), number(hi));
        self.assert(&format!("range_{name}"), range);
        Lin::var(name)
    }

    fn assert(&mut self, name: &str, smt: String) {
        let mut unique = name.to_string();
        let mut count = 1;
        while self.names.contains(&unique) {
            count += 1;
            unique = format!("{name}_{count}");
        }
        self.names.insert(unique.clone());
        self.asserts.push((unique, smt));
    }

    /// a <= b
    fn le(&mut self, name: &str, a: &Lin, b: &Lin) {
        self.assert(name, format!("(<= {} {})", a.smt(), b.smt()));
    }

    /// Two rectangles at least `space` apart in x or in y. A side that holds
    /// whatever the variables are makes the constraint moot, and one that can
    /// never hold is left out.
    fn apart(&mut self, name: &str, a: &Rect, b: &Rect, space: i64) {
        let Some(mut open) = self.sides(a, b, space) else {
            return;
        };
        match open.len() {
            0 => self.conflicts.push(name.to_string()),
            1 => self.assert(name, open.pop().unwrap()),
            _ => self.assert(name, format!("(or {})", open.join(" "))),
        }
    }

    fn shape(&mut self, layer: &'static str, net: Option<&str>, rect: Rect, role: Role) {
        self.shape_when(layer, net, rect, role, None);
    }

    fn shape_when(&mut self, layer: &'static str, net: Option<&str>, rect: Rect, role: Role, when: Option<&str>) {
        let when = when.map(|w| w.to_string());
        self.shapes.push(Shape { layer, net: net.map(|n| n.to_string()), rect, role, when });
    }

    /// Pins a variable of a shape that may be left out to one value while it is, so that the search
    /// does not wander over layouts that differ only in shapes that are not drawn
    fn idle(&mut self, name: &str, guard: &str, variable: &Lin, value: &Lin) {
        self.assert(name, format!("(or (= {guard} 1) (= {} {}))", variable.smt(), value.smt()));
    }

    /// a <= b, unless one of the literals holds
    fn le_unless(&mut self, name: &str, a: &Lin, b: &Lin, unless: &[String]) {
        if unless.is_empty() {
            return self.le(name, a, b);
        }
        self.assert(name, format!("(or {} (<= {} {}))", unless.join(" "), a.smt(), b.smt()));
    }

    /// [`Model::apart`] for shapes that may be left out: the literals say when one of them is.
    fn apart_unless(&mut self, name: &str, a: &Rect, b: &Rect, space: i64, unless: &[String]) {
        if unless.is_empty() {
            return self.apart(name, a, b, space);
        }
        match self.sides(a, b, space) {
            None => {}
            Some(open) => {
                let parts: Vec<String> = unless.iter().cloned().chain(open).collect();
                self.assert(name, format!("(or {})", parts.join(" ")));
            }
        }
    }

    /// Two poly shapes of one net that either overlap or keep the space, so that no notch is left between them
    fn apart_or_overlap(&mut self, name: &str, a: &Rect, b: &Rect, space: i64, unless: &[String]) {
        let Some(open) = self.sides(a, b, space) else {
            return;
        };
        let overlap = format!(
            "(and (<= {} {}) (<= {} {}) (<= {} {}) (<= {} {}))",
            a.x0.plus(1).smt(),
            b.x1.smt(),
            b.x0.plus(1).smt(),
            a.x1.smt(),
            a.y0.plus(1).smt(),
            b.y1.smt(),
            b.y0.plus(1).smt(),
            a.y1.smt()
        );
        let parts: Vec<String> = unless.iter().cloned().chain(open).chain(std::iter::once(overlap)).collect();
        self.assert(name, format!("(or {})", parts.join(" ")));
    }

    /// The sides on which two rectangles can still be `space` apart, or None where one always is
    fn sides(&self, a: &Rect, b: &Rect, space: i64) -> Option<Vec<String>> {
        let sides = [(&a.x1, &b.x0), (&b.x1, &a.x0), (&a.y1, &b.y0), (&b.y1, &a.y0)];
        let mut open = Vec::new();
        for (low, high) in sides {
            let slack = &(high - low).plus(-space) - &Lin::constant(0);
            if slack.terms.is_empty() {
                if slack.constant >= 0 {
                    return None;
                }
                continue;
            }
            open.push(format!("(<= {} {})", low.plus(space).smt(), high.smt()));
        }
        Some(open)
    }

    /// The least and the greatest value of an expression over the declared ranges of its variables
    fn bounds(&self, lin: &Lin) -> (i64, i64) {
        let (mut least, mut most) = (lin.constant, lin.constant);
        for (name, coef) in &lin.terms {
            let (lo, hi) = self.ranges[name];
            let (a, b) = (coef * lo, coef * hi);
            least += a.min(b);
            most += a.max(b);
        }
        (least, most)
    }

    pub fn to_smt(&self) -> String {
        let mut out = String::new();
        writeln!(out, "; placement model of {}, generated by urfgen; lengths in {} um grid units", self.name, self.grid_um)
            .unwrap();
        writeln!(out, "(set-logic QF_LIA)").unwrap();
        writeln!(out, "(set-option :produce-models true)").unwrap();
        for (name, _, _) in &self.decls {
            writeln!(out, "(declare-const {name} Int)").unwrap();
        }
        for (name, smt) in &self.asserts {
            writeln!(out, "(assert (! {smt} :named {name}))").unwrap();
        }
        for (name, objective) in &self.objectives {
            writeln!(out, "; objective {name}").unwrap();
            writeln!(out, "(minimize {})", objective.smt()).unwrap();
        }
        writeln!(out, "(check-sat)").unwrap();
        writeln!(out, "(get-model)").unwrap();
        writeln!(out, "(get-objectives)").unwrap();
        out
    }
}

/// Grid values shared by the slice recipe, all from the template or the rule file.
struct Numbers {
    site_width: i64,
    height: i64,
    m1_pitch: i64,
    m2_pitch: i64,
    rail_half: i64,
    length: i64,
    nmos_bottom: i64,
    pmos_top: i64,
    first_track: i64,
    last_track: i64,
    cont: i64,
    cnt_b: i64,
    cnt_c: i64,
    cnt_d: i64,
    cnt_e: i64,
    cnt_f: i64,
    gat_b: i64,
    gat_c: i64,
    gat_d: i64,
    act_b: i64,
    act_c: i64,
    act_margin: i64,
    m1_a: i64,
    m1_b: i64,
    m1_c1: i64,
    m1_area: i64,
    m1_e: i64,
    m1_e_width: i64,
    m1_e_run: i64,
    landing_across: i64,
    landing_along: i64,
    gat_a: i64,
    via: i64,
    v1_b: i64,
    m2_a: i64,
    m2_b: i64,
    m2_c1: i64,
    m2_area: i64,
}

fn numbers(template: &Template, rules: &Rules) -> Result<Numbers, String> {
    let g = rules.grid;
    let rule = |key: &str| rules.grid_units(key).map_err(|e| e.to_string());
    let t = |value: f64, what: &str| grid(value, g, what);
    let psd_c = rule("pSD_c")?;
    let psd_past = t(template.wells.psd_past_side, "wells.psd_past_side")?;
    let act_b = rule("Act_b")?;
    let via = rule("V1_a")?;

    // Pieces are drawn as wide as a contact and jumpers Mn_a wide, so both recipes must meet their layer's rules
    let (cont, m1_a) = (rule("Cnt_a")?, rule("M1_a")?);
    if cont < m1_a {
        return Err(format!("a contact-wide Metal1 piece ({cont} grid units) is narrower than M1_a ({m1_a})"));
    }
    let (m2_a, m2_c) = (rule("Mn_a")?, rule("Mn_c")?);
    if m2_a < via + 2 * m2_c {
        return Err(format!("a jumper Mn_a wide ({m2_a} grid units) can't enclose Via1 ({via}) by Mn_c ({m2_c})"));
    }
    Ok(Numbers {
        site_width: t(template.site.width, "site.width")?,
        height: t(template.site.height, "site.height")?,
        m1_pitch: t(template.tracks.metal1_pitch, "tracks.metal1_pitch")?,
        m2_pitch: t(template.tracks.metal2_pitch, "tracks.metal2_pitch")?,
        rail_half: t(template.rails.width / 2.0, "rails.width / 2")?,
        length: t(template.devices.length, "devices.length")?,
        nmos_bottom: t(template.devices.nmos_bottom, "devices.nmos_bottom")?,
        pmos_top: t(template.devices.pmos_top, "devices.pmos_top")?,
        first_track: template.pins.metal1_first_track,
        last_track: template.pins.metal1_last_track,
        cont,
        cnt_b: rule("Cnt_b")?,
        cnt_c: rule("Cnt_c")?,
        cnt_d: rule("Cnt_d")?,
        cnt_e: rule("Cnt_e")?,
        cnt_f: rule("Cnt_f")?,
        gat_b: rule("Gat_b")?,
        gat_c: rule("Gat_c")?,
        gat_d: rule("Gat_d")?,
        act_b,
        act_c: rule("Act_c")?,
        // Half the Activ space toward a neighbour, and enough that pSD past the edge still encloses P+ Activ.
        act_margin: ((act_b + 1) / 2).max(psd_c - psd_past),
        m1_a,
        m1_b: rule("M1_b")?,
        m1_c1: rule("M1_c1")?,
        m1_area: rules.area_units("M1_d").map_err(|e| e.to_string())?,
        m1_e: rule("M1_e")?,
        m1_e_width: rule("M1_e_w")?,
        m1_e_run: rule("M1_e_cr")?,
        landing_across: via + 2 * rule("V1_c1")?,
        landing_along: via + 2 * rule("V1_c")?,
        gat_a: rule("Gat_a")?,
        via,
        v1_b: rule("V1_b")?,
        m2_a,
        m2_b: rule("Mn_b")?,
        // The rule file has no key for M2.c1 (Metal2 endcap enclosure of Via1); Vn_c1 is the Metal2
        // endcap enclosure of Via2, which the deck gives the same 0.05 um, and DRC judges the drawn ends.
        m2_c1: rule("Vn_c1")?,
        m2_area: rules.area_units("Mn_d").map_err(|e| e.to_string())?,
    })
}

struct Attachment {
    rect: Rect,
    /// The part that covers its own contacts, which is no wiring
    span: Lin,
    /// The pad's 0/1 variable, where the pad may be left out
    guard: Option<String>,
    /// The 0/1 variable that hangs the piece on the second strap, where the net may have a jumper
    far: Option<String>,
}

/// Metal1 of one signal net: a horizontal strap and the vertical pieces that reach it.
struct NetWiring {
    strap: Rect,
    centre: Lin,
    thickness: i64,
    attachments: Vec<Attachment>,
    jumper: Option<Jumper>,
}

/// A diffusion contact stack: its row, net, column centre, rectangle and the variable that counts it
struct Stack {
    side: Side,
    net: String,
    x: Lin,
    rect: Rect,
    count: String,
}

/// A vertical rule of the gate poly, a <= b unless its guard is 0, and the gate whose poly it holds
struct Height {
    a: Lin,
    b: Lin,
    guard: Option<String>,
    gate: usize,
}

/// a <= b unless `guard` is 0, written to the model and kept for the pad-room check
fn height(m: &mut Model, heights: &mut Vec<Height>, name: &str, a: Lin, b: Lin, guard: Option<&str>, gate: usize) {
    let unless: Vec<String> = guard.iter().map(|g| off(g)).collect();
    m.le_unless(name, &a, &b, &unless);
    heights.push(Height { a, b, guard: guard.map(str::to_string), gate });
}

/// The one variable of an expression that is a variable plus a constant (None inside for a
/// constant); None for any other expression
fn lone_variable(lin: &Lin) -> Option<Option<&str>> {
    match lin.terms.iter().collect::<Vec<_>>()[..] {
        [] => Some(None),
        [(name, 1)] => Some(Some(name.as_str())),
        _ => None,
    }
}

/// A poly contact pad: its net, centre and the 0/1 variable where it may be left out
struct Pad {
    net: String,
    x: Lin,
    y: Lin,
    guard: Option<String>,
}

pub fn build(
    name: &str,
    topology: &Topology,
    nmos_width_um: f64,
    pmos_width_um: f64,
    max_sites: i64,
    template: &Template,
    rules: &Rules,
) -> Result<Model, String> {
    build_with(name, topology, nmos_width_um, pmos_width_um, max_sites, &[], template, rules)
}

/// [`build`] for a slice whose source reserves Metal2 tracks (indices from the left edge) for lines
/// that pass over it, which no jumper may take.
#[allow(clippy::too_many_arguments)]
pub fn build_with(
    name: &str,
    topology: &Topology,
    nmos_width_um: f64,
    pmos_width_um: f64,
    max_sites: i64,
    reserved: &[i64],
    template: &Template,
    rules: &Rules,
) -> Result<Model, String> {
    let k = numbers(template, rules)?;
    let wn = grid(nmos_width_um, rules.grid, "nmos_width")?;
    let wp = grid(pmos_width_um, rules.grid, "pmos_width")?;
    let mut slice = Slice::new(name, k, wn, wp, max_sites, rules.grid)?;
    slice.diffusion(topology)?;
    slice.gate_poly();
    slice.poly_rules();
    slice.contacts();
    slice.straps(topology);
    slice.jumpers();
    slice.pieces();
    slice.pins(topology);
    slice.jumper_tracks(reserved);
    slice.metal1()?;
    slice.objectives();
    slice.finish()
}

/// Bridges beside split columns up to which [`pad_room`] tries every choice (3 to the power of this)
pub const MOST_ROOM_BRIDGES: usize = 10;

/// Whether the split-gate columns of a gate order have room between the rows for their poly. The
/// model's own vertical rules for stubs, pads and bridges are taken at every choice of bridges, and
/// where even the best choice needs more height than the rows leave, the order can never be drawn.
/// The answer then names the columns on the tallest stack and the height that they lack.
pub fn pad_room(
    name: &str,
    topology: &Topology,
    nmos_width_um: f64,
    pmos_width_um: f64,
    template: &Template,
    rules: &Rules,
) -> Result<Option<String>, String> {
    let k = numbers(template, rules)?;
    let wn = grid(nmos_width_um, rules.grid, "nmos_width")?;
    let wp = grid(pmos_width_um, rules.grid, "pmos_width")?;
    let mut slice = Slice::new(name, k, wn, wp, 1, rules.grid)?;
    slice.diffusion(topology)?;
    slice.gate_poly();
    Ok(slice.pad_room())
}

/// The slice as its model is written: the numbers, the shapes made so far and the model itself. Each
/// rule group below adds its variables, constraints and shapes in turn.
struct Slice<'a> {
    name: &'a str,
    k: Numbers,
    m: Model,
    max_sites: i64,
    x_max: i64,
    sites: Lin,
    width: Lin,
    n_y0: i64,
    n_y1: i64,
    p_y0: i64,
    p_y1: i64,
    half_cont: i64,
    half_gate: i64,
    contact_pitch: i64,
    max_n: i64,
    max_p: i64,
    gates: Vec<(String, String, Lin)>,
    gate_run: Vec<usize>,
    activ: Vec<(Rect, Rect)>,
    stacks: Vec<Stack>,
    halves: Vec<Half>,
    pad_guard: Vec<Option<String>>,
    heights: Vec<Height>,
    bridges: Vec<Bridge>,
    poly: Vec<PolyShape>,
    pads: Vec<Pad>,
    pin_nets: Vec<String>,
    wiring: BTreeMap<String, NetWiring>,
    rail_strips: Vec<(String, Rect)>,
    piece: usize,
    tracks: Vec<Lin>,
    jumpers: Vec<(String, Jumper)>,
    metal: Vec<Metal>,
    wire_length: Lin,
}

impl<'a> Slice<'a> {
    // Device rows and width
    fn new(name: &'a str, k: Numbers, wn: i64, wp: i64, max_sites: i64, grid_um: f64) -> Result<Slice<'a>, String> {
        let mut m = Model { name: name.to_string(), height: k.height, grid_um, contact: k.cont, ..Default::default() };
        let n_y0 = k.nmos_bottom;
        let n_y1 = k.nmos_bottom + wn;
        let p_y0 = k.pmos_top - wp;
        let p_y1 = k.pmos_top;
        if n_y1 >= p_y0 {
            return Err(format!("{name}: NMOS and PMOS Activ overlap at these widths"));
        }
        let half_cont = k.cont / 2;
        let half_gate = k.length / 2;
        let contact_pitch = k.cont + k.cnt_b;
        let stack_room = |width: i64| (width - 2 * k.cnt_c - k.cont).div_euclid(contact_pitch) + 1;
        let max_n = stack_room(wn);
        let max_p = stack_room(wp);
        if max_n < 1 || max_p < 1 {
            return Err(format!("{name}: a device is too narrow for one contact"));
        }

        let sites = m.var("sites", 1, max_sites);
        let width = sites.scaled(k.site_width);
        m.width = width.clone();
        let x_max = max_sites * k.site_width;
        m.objectives.push(("width in sites".into(), sites.clone()));
        Ok(Slice {
            name,
            k,
            m,
            max_sites,
            x_max,
            sites,
            width,
            n_y0,
            n_y1,
            p_y0,
            p_y1,
            half_cont,
            half_gate,
            contact_pitch,
            max_n,
            max_p,
            gates: Vec::new(),
            gate_run: Vec::new(),
            activ: Vec::new(),
            stacks: Vec::new(),
            halves: Vec::new(),
            pad_guard: Vec::new(),
            heights: Vec::new(),
            bridges: Vec::new(),
            poly: Vec::new(),
            pads: Vec::new(),
            pin_nets: Vec::new(),
            wiring: BTreeMap::new(),
            rail_strips: Vec::new(),
            piece: 0,
            tracks: Vec::new(),
            jumpers: Vec::new(),
            metal: Vec::new(),
            wire_length: Lin::constant(0),
        })
    }

    /// Gates, contacted columns and the Activ of every run
    fn diffusion(&mut self, topology: &Topology) -> Result<(), String> {
        let (name, k, x_max) = (self.name, &self.k, self.x_max);
        let (half_cont, half_gate) = (self.half_cont, self.half_gate);
        let m = &mut self.m;
        let mut previous_last_gate: Option<Lin> = None;
        for (r, run) in topology.runs.iter().enumerate() {
            if run.columns.len() != run.gates.len() + 1 || run.gates.is_empty() || run.gate_nets.len() != run.gates.len() {
                return Err(format!("{name}: run {r} has {} gates and {} columns", run.gates.len(), run.columns.len()));
            }
            let gate_x: Vec<Lin> = (0..run.gates.len()).map(|i| m.var(&format!("gate_x_{r}_{i}"), 0, x_max)).collect();
            for i in 1..gate_x.len() {
                let pitch = if run.columns[i].contact_n || run.columns[i].contact_p {
                    k.length + 2 * k.cnt_f + k.cont
                } else {
                    k.length + k.gat_b
                };
                m.le(&format!("pitch_{r}_{i}"), &gate_x[i - 1].plus(pitch), &gate_x[i]);
            }
            if let Some(last) = &previous_last_gate {
                m.le(&format!("order_run_{r}"), &last.plus(k.length), &gate_x[0]);
            }
            previous_last_gate = gate_x.last().cloned();

            let mut column_x: Vec<Option<Lin>> = Vec::new();
            for (j, column) in run.columns.iter().enumerate() {
                let end = j == 0 || j == run.gates.len();
                if end && !(column.contact_n && column.contact_p) {
                    return Err(format!("{name}: run {r} ends on an uncontacted column"));
                }
                if !(column.contact_n || column.contact_p) {
                    column_x.push(None);
                    continue;
                }
                let x = m.var(&format!("column_x_{r}_{j}"), 0, x_max);
                if j > 0 {
                    m.le(&format!("cont_gate_{r}_{j}_left"), &gate_x[j - 1].plus(half_gate + k.cnt_f + half_cont), &x);
                }
                if j < run.gates.len() {
                    m.le(&format!("cont_gate_{r}_{j}_right"), &x.plus(half_cont + k.cnt_f + half_gate), &gate_x[j]);
                }
                for (side, contacted, net, y0, y1, most) in [
                    (Side::N, column.contact_n, &column.net_n, self.n_y0, self.n_y1, self.max_n),
                    (Side::P, column.contact_p, &column.net_p, self.p_y0, self.p_y1, self.max_p),
                ] {
                    if !contacted {
                        continue;
                    }
                    let tag = format!("{}_{r}_{j}", if side == Side::N { "n" } else { "p" });
                    let bottom = m.var(&format!("cont_y_{tag}"), y0 + k.cnt_c, y1 - k.cnt_c - k.cont);
                    let count = m.var(&format!("cont_count_{tag}"), 1, most);
                    let top = &(&bottom + &count.scaled(self.contact_pitch)).plus(k.cont - self.contact_pitch);
                    m.le(&format!("cont_in_activ_{tag}"), top, &Lin::constant(y1 - k.cnt_c));
                    let rect = Rect::new(x.plus(-half_cont), bottom.clone(), x.plus(half_cont), top.clone());
                    self.stacks.push(Stack { side, net: net.clone(), x: x.clone(), rect, count: format!("cont_count_{tag}") });
                }
                column_x.push(Some(x));
            }

            // Activ of the run
            let first = column_x[0].clone().unwrap();
            let last = column_x[run.gates.len()].clone().unwrap();
            let x0 = first.plus(-half_cont - k.cnt_c);
            let x1 = last.plus(half_cont + k.cnt_c);
            m.le(&format!("act_ext_{r}_left"), &x0, &gate_x[0].plus(-half_gate - k.act_c));
            m.le(&format!("act_ext_{r}_right"), &gate_x[run.gates.len() - 1].plus(half_gate + k.act_c), &x1);
            m.le(&format!("act_edge_{r}_left"), &Lin::constant(k.act_margin), &x0);
            m.le(&format!("act_edge_{r}_right"), &x1, &self.width.plus(-k.act_margin));
            if let Some((previous, _)) = self.activ.last() {
                // Diffusion break before this run, as wide as the solver makes it
                let previous_x1 = previous.x1.clone();
                let gap = m.var(&format!("break_{r}"), k.act_b, x_max);
                m.assert(&format!("break_{r}_width"), format!("(= {} {})", (&x0 - &previous_x1).smt(), gap.smt()));
            }
            let n_rect = Rect::new(x0.clone(), Lin::constant(self.n_y0), x1.clone(), Lin::constant(self.n_y1));
            let p_rect = Rect::new(x0, Lin::constant(self.p_y0), x1, Lin::constant(self.p_y1));
            m.shape("Activ", None, n_rect.clone(), Role::Plain);
            m.shape("Activ", None, p_rect.clone(), Role::Plain);
            self.activ.push((n_rect, p_rect));

            for (i, (net_n, net_p)) in run.gate_nets.iter().enumerate() {
                self.gates.push((net_n.clone(), net_p.clone(), gate_x[i].clone()));
            }
        }
        self.gate_run =
            topology.runs.iter().enumerate().flat_map(|(r, run)| std::iter::repeat(r).take(run.gates.len())).collect();
        Ok(())
    }

    /// Gate poly, bridges between the rows and the poly contact pads
    fn gate_poly(&mut self) {
        let (k, x_max) = (&self.k, self.x_max);
        let (n_y1, p_y0) = (self.n_y1, self.p_y0);
        let (half_cont, half_gate) = (self.half_cont, self.half_gate);
        let m = &mut self.m;

        // Gate poly: a full gate, or the two halves of a split-gate column with a gap between them
        let gate_y0 = self.n_y0 - k.gat_c;
        let gate_y1 = self.p_y1 + k.gat_c;
        let pad_half = half_cont + k.cnt_d;
        let halves = &mut self.halves;
        let heights = &mut self.heights;
        for (g, (net_n, net_p, x)) in self.gates.iter().enumerate() {
            let stub = |y0: Lin, y1: Lin| Rect::new(x.plus(-half_gate), y0, x.plus(half_gate), y1);
            if net_n == net_p {
                let rect = stub(Lin::constant(gate_y0), Lin::constant(gate_y1));
                halves.push(Half { gate: g, net: net_n.clone(), part: Part::Full, rect, tag: format!("{g}"), x: x.clone() });
                continue;
            }
            let top = m.var(&format!("stub_top_{g}"), n_y1 + k.gat_c, p_y0 - k.gat_c - k.gat_b);
            let bottom = m.var(&format!("stub_bottom_{g}"), n_y1 + k.gat_c + k.gat_b, p_y0 - k.gat_c);
            height(m, heights, &format!("stub_space_{g}"), top.plus(k.gat_b), bottom.clone(), None, g);
            let lower = stub(Lin::constant(gate_y0), top);
            let upper = stub(bottom, Lin::constant(gate_y1));
            halves.push(Half { gate: g, net: net_n.clone(), part: Part::Lower, rect: lower, tag: format!("{g}_n"), x: x.clone() });
            halves.push(Half { gate: g, net: net_p.clone(), part: Part::Upper, rect: upper, tag: format!("{g}_p"), x: x.clone() });
        }

        // Poly bridges through the gap between the rows, from a half to a half of the next gate on the same
        // net. Two whole gates of one run each keep their own pad: bridging them made the wire length of
        // three case-list gates too hard to prove within the solver's limit.
        let mut candidates: Vec<(usize, usize)> = Vec::new();
        for a in 0..halves.len() {
            for b in a + 1..halves.len() {
                let whole = halves[a].part == Part::Full && halves[b].part == Part::Full;
                let one_run = self.gate_run[halves[a].gate] == self.gate_run[halves[b].gate];
                if !(whole && one_run) && halves[b].gate == halves[a].gate + 1 && halves[a].net == halves[b].net {
                    candidates.push((a, b));
                }
            }
        }
        let pad_guard = &mut self.pad_guard;
        *pad_guard = vec![None; halves.len()];
        for &(a, b) in &candidates {
            for h in [a, b] {
                if pad_guard[h].is_none() {
                    let name = format!("pad_on_{}", halves[h].tag);
                    m.var(&name, 0, 1);
                    pad_guard[h] = Some(name);
                }
            }
        }
        for (index, &(a, b)) in candidates.iter().enumerate() {
            let on = format!("bridge_{index}");
            m.var(&on, 0, 1);
            let y = m.var(&format!("bridge_y_{index}"), n_y1 + k.gat_d, p_y0 - k.gat_d - k.gat_a);
            m.idle(&format!("bridge_{index}_idle"), &on, &y, &Lin::constant(n_y1 + k.gat_d));
            let rect = Rect::new(halves[a].x.plus(-half_gate), y.clone(), halves[b].x.plus(half_gate), y.plus(k.gat_a));
            for h in [a, b] {
                let (name, gate) = (format!("bridge_{index}_reach_{}", halves[h].tag), halves[h].gate);
                match halves[h].part {
                    Part::Full => {}
                    Part::Lower => height(m, heights, &name, rect.y1.clone(), halves[h].rect.y1.clone(), Some(&on), gate),
                    Part::Upper => height(m, heights, &name, halves[h].rect.y0.clone(), rect.y0.clone(), Some(&on), gate),
                }
            }
            m.shape_when("GatPoly", Some(&halves[a].net), rect.clone(), Role::Plain, Some(&on));
            self.bridges.push(Bridge { halves: (a, b), on, rect });
        }

        // Every half reaches a poly contact: its own pad, or a bridge to a half that has one
        for (h, guard) in pad_guard.iter().enumerate() {
            if let Some(guard) = guard {
                let mut ways = vec![format!("(= {guard} 1)")];
                ways.extend(
                    self.bridges.iter().filter(|b| b.halves.0 == h || b.halves.1 == h).map(|b| format!("(= {} 1)", b.on)),
                );
                m.assert(&format!("poly_reaches_pad_{}", halves[h].tag), format!("(or {})", ways.join(" ")));
            }
        }
        for (index, bridge) in self.bridges.iter().enumerate() {
            let (a, b) = bridge.halves;
            if let (Some(pad_a), Some(pad_b)) = (&pad_guard[a], &pad_guard[b]) {
                let smt = format!("(or {} (= {pad_a} 1) (= {pad_b} 1))", off(&bridge.on));
                m.assert(&format!("bridge_{index}_pad"), smt);
            }
        }

        // Poly contact pads in the gap, each touching its half
        for (h, half) in halves.iter().enumerate() {
            let tag = &half.tag;
            let guard = pad_guard[h].clone();
            let (net, x, gate) = (&half.net, &half.x, half.gate);
            m.shape("GatPoly", Some(net), half.rect.clone(), Role::Plain);
            let px = m.var(&format!("pad_x_{tag}"), 0, x_max);
            let py = m.var(&format!("pad_y_{tag}"), n_y1, p_y0);
            m.le(&format!("pad_touch_{tag}_left"), &px.plus(-pad_half), &x.plus(half_gate));
            m.le(&format!("pad_touch_{tag}_right"), &x.plus(-half_gate), &px.plus(pad_half));
            let heights = &mut self.heights;
            height(m, heights, &format!("pad_cont_nmos_{tag}"), Lin::constant(n_y1 + k.cnt_e + half_cont), py.clone(), None, gate);
            height(m, heights, &format!("pad_cont_pmos_{tag}"), py.plus(half_cont + k.cnt_e), Lin::constant(p_y0), None, gate);
            height(m, heights, &format!("pad_activ_nmos_{tag}"), Lin::constant(n_y1 + k.gat_d + pad_half), py.clone(), None, gate);
            height(m, heights, &format!("pad_activ_pmos_{tag}"), py.plus(pad_half + k.gat_d), Lin::constant(p_y0), None, gate);
            let on_stub = format!("pad_on_stub_{tag}");
            match half.part {
                Part::Full => {}
                Part::Lower => height(m, heights, &on_stub, py.plus(pad_half), half.rect.y1.clone(), guard.as_deref(), gate),
                Part::Upper => height(m, heights, &on_stub, half.rect.y0.clone(), py.plus(-pad_half), guard.as_deref(), gate),
            }
            if let Some(guard) = &guard {
                let lowest = n_y1 + (k.cnt_e + half_cont).max(k.gat_d + pad_half);
                m.idle(&format!("pad_x_{tag}_idle"), guard, &px, x);
                m.idle(&format!("pad_y_{tag}_idle"), guard, &py, &Lin::constant(lowest));
            }
            let pad = Rect::new(px.plus(-pad_half), py.plus(-pad_half), px.plus(pad_half), py.plus(pad_half));
            m.shape_when("GatPoly", Some(net), pad.clone(), Role::Plain, guard.as_deref());
            let cont = Rect::new(px.plus(-half_cont), py.plus(-half_cont), px.plus(half_cont), py.plus(half_cont));
            m.shape_when("Cont", Some(net), cont, Role::Plain, guard.as_deref());
            self.poly.push(PolyShape { rect: half.rect.clone(), owner: h, pad: false, guard: None, joins: Vec::new() });
            self.poly.push(PolyShape { rect: pad, owner: h, pad: true, guard: guard.clone(), joins: Vec::new() });
            self.pads.push(Pad { net: net.clone(), x: px, y: py, guard });
        }
        for bridge in &self.bridges {
            let joins = vec![bridge.halves.0, bridge.halves.1];
            let rect = bridge.rect.clone();
            self.poly.push(PolyShape { rect, owner: usize::MAX, pad: false, guard: Some(bridge.on.clone()), joins });
        }
    }

    /// Poly spacing, edges and the other runs' Activ
    fn poly_rules(&mut self) {
        let k = &self.k;
        let m = &mut self.m;
        let poly = &self.poly;
        let poly_margin = (k.gat_b + 1) / 2;
        for a in 0..poly.len() {
            let shape = &poly[a];
            let unless_a: Vec<String> = shape.guard.iter().map(|g| off(g)).collect();
            m.le_unless(&format!("poly_edge_{a}_left"), &Lin::constant(poly_margin), &shape.rect.x0, &unless_a);
            m.le_unless(&format!("poly_edge_{a}_right"), &shape.rect.x1, &self.width.plus(-poly_margin), &unless_a);
            for b in a + 1..poly.len() {
                let other = &poly[b];
                let mut unless = unless_a.clone();
                unless.extend(other.guard.iter().map(|g| off(g)));
                let touching = |s: &PolyShape, t: &PolyShape| s.joins.contains(&t.owner) || t.joins.contains(&s.owner);
                let shared = shape.joins.iter().any(|h| other.joins.contains(h));
                if (shape.owner == other.owner && shape.owner != usize::MAX) || shared {
                    continue;
                }
                if touching(shape, other) {
                    // A bridge meets its own halves; it may run into their pads, or keep the poly space from them
                    if shape.pad || other.pad {
                        m.apart_or_overlap(&format!("poly_space_{a}_{b}"), &shape.rect, &other.rect, k.gat_b, &unless);
                    }
                    continue;
                }
                m.apart_unless(&format!("poly_space_{a}_{b}"), &shape.rect, &other.rect, k.gat_b, &unless);
            }
            let owner_run = if shape.owner == usize::MAX { None } else { Some(self.gate_run[self.halves[shape.owner].gate]) };
            for (r, (n_rect, p_rect)) in self.activ.iter().enumerate() {
                if owner_run != Some(r) || shape.pad {
                    m.apart_unless(&format!("poly_activ_{a}_{r}_n"), &shape.rect, n_rect, k.gat_d, &unless_a);
                    m.apart_unless(&format!("poly_activ_{a}_{r}_p"), &shape.rect, p_rect, k.gat_d, &unless_a);
                }
            }
        }
    }

    /// Contacts: diffusion stacks against poly and each other
    fn contacts(&mut self) {
        let (k, half_cont) = (&self.k, self.half_cont);
        let m = &mut self.m;
        let mut contacts: Vec<(Rect, Option<String>)> = self.stacks.iter().map(|s| (s.rect.clone(), None)).collect();
        for pad in &self.pads {
            let (px, py) = (&pad.x, &pad.y);
            let rect = Rect::new(px.plus(-half_cont), py.plus(-half_cont), px.plus(half_cont), py.plus(half_cont));
            contacts.push((rect, pad.guard.clone()));
        }
        for (s, stack) in self.stacks.iter().enumerate() {
            for (a, shape) in self.poly.iter().enumerate() {
                if shape.pad || shape.owner == usize::MAX {
                    let unless: Vec<String> = shape.guard.iter().map(|g| off(g)).collect();
                    m.apart_unless(&format!("cont_poly_{s}_{a}"), &stack.rect, &shape.rect, k.cnt_f, &unless);
                }
            }
        }
        for a in 0..contacts.len() {
            for b in a + 1..contacts.len() {
                let unless: Vec<String> = contacts[a].1.iter().chain(contacts[b].1.iter()).map(|g| off(g)).collect();
                m.apart_unless(&format!("cont_space_{a}_{b}"), &contacts[a].0, &contacts[b].0, k.cnt_b, &unless);
            }
        }
        for stack in &self.stacks {
            let role = Role::ContactStack { count: stack.count.clone(), pitch: self.contact_pitch };
            m.shape("Cont", Some(&stack.net), stack.rect.clone(), role);
        }
    }

    /// Signal nets: a strap and the pieces that reach it. A pin's strap lies on a Metal1 track and is
    /// as tall as a Via1 landing; an internal net's strap is a plain Metal1 wire at any height, so
    /// that it can pass between two contact stacks of one device row.
    fn straps(&mut self, topology: &Topology) {
        let (k, x_max) = (&self.k, self.x_max);
        let m = &mut self.m;
        self.pin_nets = topology.inputs.iter().chain(topology.outputs.iter()).cloned().collect();
        let signal_nets: BTreeSet<String> = self
            .stacks
            .iter()
            .map(|s| s.net.clone())
            .chain(self.pads.iter().map(|p| p.net.clone()))
            .chain(self.pin_nets.iter().cloned())
            .filter(|n| n != VDD && n != VSS)
            .collect();
        let half_along = k.landing_along / 2;
        for net in &signal_nets {
            let pin = self.pin_nets.contains(net);
            let (centre, half) = if pin {
                (m.var(&format!("row_{net}"), k.first_track, k.last_track).scaled(k.m1_pitch), half_along)
            } else {
                let half = (k.m1_a + 1) / 2;
                let lowest = k.rail_half + k.m1_b + half;
                (m.var(&format!("strap_y_{net}"), lowest, k.height - lowest), half)
            };
            let x0 = m.var(&format!("strap_x0_{net}"), 0, x_max);
            let x1 = m.var(&format!("strap_x1_{net}"), 0, x_max);
            m.le(&format!("strap_width_{net}"), &x0.plus(k.m1_a), &x1);
            let strap = Rect::new(x0, centre.plus(-half), x1, centre.plus(half));
            let wires = NetWiring { strap, centre, thickness: 2 * half, attachments: Vec::new(), jumper: None };
            self.wiring.insert(net.clone(), wires);
        }
    }

    /// Metal2 jumpers: a net with two or more pieces may take a second strap, joined to the first by a
    /// vertical Metal2 wire on an interior track with a Via1 at each end
    fn jumpers(&mut self) {
        let (k, x_max, max_sites) = (&self.k, self.x_max, self.max_sites);
        let m = &mut self.m;
        let mut reach: BTreeMap<String, usize> = BTreeMap::new();
        for net in self.stacks.iter().map(|s| &s.net).chain(self.pads.iter().map(|p| &p.net)) {
            *reach.entry(net.clone()).or_insert(0) += 1;
        }
        let half_along = k.landing_along / 2;
        let half_across = k.landing_across / 2;
        let via_half = k.via / 2;
        let m2_half = k.m2_a / 2;
        let m2_end = via_half + k.m2_c1;
        let m2_margin = (k.m2_b + 1) / 2;
        let m2_length = (k.m2_area + k.m2_a - 1) / k.m2_a;
        for (net, wires) in self.wiring.iter_mut() {
            if reach.get(net).copied().unwrap_or(0) < 2 {
                continue;
            }
            let on = format!("jumper_{net}");
            m.var(&on, 0, 1);
            let track = m.var(&format!("jumper_track_{net}"), 1, (max_sites - 1).max(1));
            m.le(&format!("jumper_inside_{net}"), &track, &self.sites.plus(-1));
            let x = track.scaled(k.m2_pitch);
            let lowest = k.rail_half + k.m1_b + half_along;
            let centre = m.var(&format!("strap1_y_{net}"), lowest, k.height - lowest);
            let x0 = m.var(&format!("strap1_x0_{net}"), 0, x_max);
            let x1 = m.var(&format!("strap1_x1_{net}"), 0, x_max);
            m.le(&format!("strap1_width_{net}"), &x0.plus(k.m1_a), &x1);
            let strap = Rect::new(x0, centre.plus(-half_along), x1, centre.plus(half_along));
            let unless = [off(&on)];
            let mut landings = Vec::new();
            for (end, (held, y)) in [(&wires.strap, &wires.centre), (&strap, &centre)].into_iter().enumerate() {
                m.le_unless(&format!("jumper_{net}_landing_{end}_left"), &held.x0, &x.plus(-half_across), &unless);
                m.le_unless(&format!("jumper_{net}_landing_{end}_right"), &x.plus(half_across), &held.x1, &unless);
                landings.push(Rect::new(x.plus(-half_across), y.plus(-half_along), x.plus(half_across), y.plus(half_along)));
            }
            let y0 = m.var(&format!("jumper_y0_{net}"), m2_margin, k.height - m2_margin);
            let y1 = m.var(&format!("jumper_y1_{net}"), m2_margin, k.height - m2_margin);
            for (end, y) in [&wires.centre, &centre].into_iter().enumerate() {
                m.le_unless(&format!("jumper_{net}_end_low_{end}"), &y0, &y.plus(-m2_end), &unless);
                m.le_unless(&format!("jumper_{net}_end_high_{end}"), &y.plus(m2_end), &y1, &unless);
            }
            m.le_unless(&format!("jumper_{net}_area"), &y0.plus(m2_length), &y1, &unless);
            let apart = format!(
                "(or {} (<= {} {}) (<= {} {}))",
                off(&on),
                wires.centre.plus(k.via + k.v1_b).smt(),
                centre.smt(),
                centre.plus(k.via + k.v1_b).smt(),
                wires.centre.smt()
            );
            m.assert(&format!("jumper_{net}_via_space"), apart);
            let length = m.var(&format!("jumper_length_{net}"), 0, 2 * (k.height + x_max));
            let reckoned = &(&y1 - &y0) + &(&strap.x1 - &strap.x0);
            m.le_unless(&format!("jumper_{net}_length"), &reckoned, &length, &unless);
            m.idle(&format!("jumper_track_{net}_idle"), &on, &track, &Lin::constant(1));
            m.idle(&format!("strap1_y_{net}_idle"), &on, &centre, &Lin::constant(lowest));
            m.idle(&format!("strap1_x0_{net}_idle"), &on, &strap.x0, &Lin::constant(0));
            m.idle(&format!("strap1_x1_{net}_idle"), &on, &strap.x1, &Lin::constant(k.m1_a));
            m.idle(&format!("jumper_y0_{net}_idle"), &on, &y0, &Lin::constant(m2_margin));
            m.idle(&format!("jumper_y1_{net}_idle"), &on, &y1, &Lin::constant(m2_margin));
            m.idle(&format!("jumper_length_{net}_idle"), &on, &length, &Lin::constant(0));
            let metal2 = Rect::new(x.plus(-m2_half), y0, x.plus(m2_half), y1);
            m.shape_when("Metal2", Some(net), metal2, Role::Plain, Some(&on));
            for y in [&wires.centre, &centre] {
                let via = Rect::new(x.plus(-via_half), y.plus(-via_half), x.plus(via_half), y.plus(via_half));
                m.shape_when("Via1", Some(net), via, Role::Plain, Some(&on));
            }
            wires.jumper = Some(Jumper { on, track, strap, landings, length });
        }
    }

    /// Metal1 pieces from every diffusion stack and poly contact to its net's strap, or to a rail
    fn pieces(&mut self) {
        let (m1_c1, half_cont) = (self.k.m1_c1, self.half_cont);
        let stacks: Vec<(String, Lin, Lin, Lin)> =
            self.stacks.iter().map(|s| (s.net.clone(), s.x.clone(), s.rect.y0.plus(-m1_c1), s.rect.y1.plus(m1_c1))).collect();
        for (net, x, low, high) in stacks {
            self.attach(&net, &x, low, high, None);
        }
        let pads: Vec<(String, Lin, Lin, Lin, Option<String>)> = self
            .pads
            .iter()
            .map(|p| (p.net.clone(), p.x.clone(), p.y.plus(-half_cont - m1_c1), p.y.plus(half_cont + m1_c1), p.guard.clone()))
            .collect();
        for (net, x, low, high, guard) in pads {
            self.attach(&net, &x, low, high, guard.as_deref());
        }
    }

    fn attach(&mut self, net: &str, x: &Lin, low: Lin, high: Lin, guard: Option<&str>) {
        let (k, half_cont) = (&self.k, self.half_cont);
        let m = &mut self.m;
        self.piece += 1;
        let piece = self.piece;
        if net == VSS || net == VDD {
            let rect = if net == VSS {
                Rect::new(x.plus(-half_cont), Lin::constant(0), x.plus(half_cont), high)
            } else {
                Rect::new(x.plus(-half_cont), low, x.plus(half_cont), Lin::constant(k.height))
            };
            self.rail_strips.push((net.to_string(), rect));
            return;
        }
        let wires = self.wiring.get_mut(net).unwrap();
        let y0 = m.var(&format!("piece_y0_{piece}"), 0, k.height);
        let y1 = m.var(&format!("piece_y1_{piece}"), 0, k.height);
        m.le(&format!("piece_low_{piece}"), &y0, &low);
        m.le(&format!("piece_high_{piece}"), &high, &y1);
        if let Some(guard) = guard {
            m.idle(&format!("piece_y0_{piece}_idle"), guard, &y0, &low);
            m.idle(&format!("piece_y1_{piece}_idle"), guard, &y1, &high);
        }
        let far = wires.jumper.as_ref().map(|jumper| {
            let far = m.var(&format!("far_{piece}"), 0, 1);
            m.le(&format!("far_{piece}_jumper"), &far, &Lin::var(&jumper.on));
            format!("far_{piece}")
        });
        let mut unless: Vec<String> = guard.iter().map(|g| off(g)).collect();
        if let Some(far) = &far {
            unless.push(format!("(= {far} 1)"));
        }
        let strap = wires.strap.clone();
        m.le_unless(&format!("piece_strap_low_{piece}"), &y0, &strap.y0, &unless);
        m.le_unless(&format!("piece_strap_high_{piece}"), &strap.y1, &y1, &unless);
        m.le_unless(&format!("strap_covers_{piece}_left"), &strap.x0, &x.plus(-half_cont), &unless);
        m.le_unless(&format!("strap_covers_{piece}_right"), &x.plus(half_cont), &strap.x1, &unless);
        if let (Some(far), Some(jumper)) = (&far, &wires.jumper) {
            let mut unless: Vec<String> = guard.iter().map(|g| off(g)).collect();
            unless.push(format!("(= {far} 0)"));
            let strap = &jumper.strap;
            m.le_unless(&format!("piece_strap1_low_{piece}"), &y0, &strap.y0, &unless);
            m.le_unless(&format!("piece_strap1_high_{piece}"), &strap.y1, &y1, &unless);
            m.le_unless(&format!("strap1_covers_{piece}_left"), &strap.x0, &x.plus(-half_cont), &unless);
            m.le_unless(&format!("strap1_covers_{piece}_right"), &x.plus(half_cont), &strap.x1, &unless);
        }
        let span = &high - &low;
        let rect = Rect::new(x.plus(-half_cont), y0, x.plus(half_cont), y1);
        wires.attachments.push(Attachment { rect, span, guard: guard.map(|g| g.to_string()), far });
    }

    /// Pins: a Via1 landing on an interior Metal2 track, inside the strap
    fn pins(&mut self, topology: &Topology) {
        let k = &self.k;
        let m = &mut self.m;
        let half_across = k.landing_across / 2;
        for net in &self.pin_nets {
            let track = m.var(&format!("track_{net}"), 1, self.max_sites);
            m.le(&format!("track_inside_{net}"), &track, &self.sites.plus(-1));
            let wires = &self.wiring[net];
            let centre = track.scaled(k.m2_pitch);
            let (x0, x1) = (wires.strap.x0.clone(), wires.strap.x1.clone());
            m.le(&format!("landing_{net}_left"), &x0, &centre.plus(-half_across));
            m.le(&format!("landing_{net}_right"), &centre.plus(half_across), &x1);
            m.labels.push(Label { net: net.clone(), x: centre, y: wires.centre.clone() });
            let direction = if topology.outputs.contains(net) { "OUTPUT" } else { "INPUT" };
            m.pins.push(PinSpec { name: net.clone(), direction, usage: "SIGNAL" });
            self.tracks.push(track);
        }
        if self.tracks.len() > 1 {
            let list: Vec<String> = self.tracks.iter().map(|t| t.smt()).collect();
            m.assert("tracks_distinct", format!("(distinct {})", list.join(" ")));
        }
    }

    /// Jumpers keep off pin access tracks, reserved tracks and each other's tracks, so that a router
    /// still reaches every pin and lines of the macro pass over the slice
    fn jumper_tracks(&mut self, reserved: &[i64]) {
        let k = &self.k;
        let m = &mut self.m;
        let wiring = &self.wiring;
        let half_across = k.landing_across / 2;
        self.jumpers = wiring.iter().filter_map(|(net, w)| w.jumper.clone().map(|j| (net.clone(), j))).collect();
        let jumpers = &self.jumpers;
        for (a, (net, jumper)) in jumpers.iter().enumerate() {
            let x = jumper.track.scaled(k.m2_pitch);
            for (pin, track) in self.pin_nets.iter().zip(&self.tracks) {
                let smt = format!("(or {} (not (= {} {})))", off(&jumper.on), jumper.track.smt(), track.smt());
                m.assert(&format!("jumper_{net}_off_track_{pin}"), smt);
                if pin == net {
                    continue;
                }
                let mut offered = vec![(wiring[pin].strap.clone(), None)];
                if let Some(other) = &wiring[pin].jumper {
                    offered.push((other.strap.clone(), Some(other.on.clone())));
                }
                for (end, (strap, guard)) in offered.into_iter().enumerate() {
                    let mut smt = format!("(or {}", off(&jumper.on));
                    if let Some(guard) = guard {
                        smt.push_str(&format!(" {}", off(&guard)));
                    }
                    smt.push_str(&format!(
                        " (<= {} {}) (<= {} {}))",
                        x.plus(1 - half_across).smt(),
                        strap.x0.smt(),
                        strap.x1.plus(1).smt(),
                        x.plus(half_across).smt()
                    ));
                    m.assert(&format!("jumper_{net}_off_landing_{pin}_{end}"), smt);
                }
            }
            for track in reserved {
                let smt = format!("(or {} (not (= {} {})))", off(&jumper.on), jumper.track.smt(), number(*track));
                m.assert(&format!("jumper_{net}_off_reserved_{track}"), smt);
            }
            for (other_net, other) in jumpers.iter().skip(a + 1) {
                let smt = format!(
                    "(or {} {} (not (= {} {})))",
                    off(&jumper.on),
                    off(&other.on),
                    jumper.track.smt(),
                    other.track.smt()
                );
                m.assert(&format!("jumper_{net}_apart_{other_net}"), smt);
            }
        }
    }

    /// Metal1 boxes, their area, edges and spacing
    fn metal1(&mut self) -> Result<(), String> {
        self.metal1_boxes()?;
        self.metal1_spacing();
        self.metal1_wide()?;
        self.metal1_notches();
        Ok(())
    }

    /// Rails, rail strips, pieces, straps and landings, with the area of every strap and its pieces
    fn metal1_boxes(&mut self) -> Result<(), String> {
        let (name, k) = (self.name, &self.k);
        let m = &mut self.m;
        let metal = &mut self.metal;
        let rail_low =
            Rect::new(Lin::constant(0), Lin::constant(-k.rail_half), self.width.clone(), Lin::constant(k.rail_half));
        let rail_high = Rect::new(
            Lin::constant(0),
            Lin::constant(k.height - k.rail_half),
            self.width.clone(),
            Lin::constant(k.height + k.rail_half),
        );
        metal.push(Metal::fixed(VSS, rail_low.clone()));
        metal.push(Metal::fixed(VDD, rail_high.clone()));
        m.shape("Metal1", Some(VSS), rail_low, Role::Rail);
        m.shape("Metal1", Some(VDD), rail_high, Role::Rail);
        m.labels.push(Label { net: VSS.into(), x: self.sites.scaled(k.site_width / 2), y: Lin::constant(0) });
        m.labels.push(Label { net: VDD.into(), x: self.sites.scaled(k.site_width / 2), y: Lin::constant(k.height) });
        m.pins.push(PinSpec { name: VDD.into(), direction: "INOUT", usage: "POWER" });
        m.pins.push(PinSpec { name: VSS.into(), direction: "INOUT", usage: "GROUND" });
        for (net, rect) in &self.rail_strips {
            metal.push(Metal::fixed(net, rect.clone()));
            m.shape("Metal1", Some(net), rect.clone(), Role::Plain);
        }
        let wire_length = &mut self.wire_length;
        for (net, wires) in &self.wiring {
            if wires.attachments.is_empty() {
                return Err(format!("{name}: net {net} reaches no device"));
            }
            let strap_length = &wires.strap.x1 - &wires.strap.x0;
            let mut area = strap_length.scaled(wires.thickness);
            let mut area_far = wires.jumper.as_ref().map(|j| (&j.strap.x1 - &j.strap.x0).scaled(k.landing_along));
            *wire_length = &*wire_length + &strap_length;
            for (index, piece) in wires.attachments.iter().enumerate() {
                let length = &piece.rect.y1 - &piece.rect.y0;
                let share = &length.scaled(k.cont).plus(-k.cont * wires.thickness);
                *wire_length = &*wire_length + &(&length - &piece.span);
                metal.push(Metal {
                    net: net.clone(),
                    rect: piece.rect.clone(),
                    guard: piece.guard.clone(),
                    strap: piece.far.as_ref().map(|far| Lin::var(far)),
                    hangs: true,
                });
                m.shape_when("Metal1", Some(net), piece.rect.clone(), Role::Plain, piece.guard.as_deref());
                if piece.guard.is_none() && piece.far.is_none() {
                    area = &area + share;
                    continue;
                }
                // A piece that may be left out, or that may belong to either strap, counts through a share
                // variable that can only be what the piece gives where it stands on that strap, and nothing else
                let most = k.height * k.cont;
                let near = m.var(&format!("area_{net}_{index}"), 0, most);
                let mut unless: Vec<String> = piece.guard.iter().map(|g| off(g)).collect();
                if let Some(far) = &piece.far {
                    unless.push(format!("(= {far} 1)"));
                }
                m.le_unless(&format!("area_{net}_{index}_share"), &near, share, &unless);
                if let Some(guard) = &piece.guard {
                    m.le_unless(&format!("area_{net}_{index}_no_pad"), &near, &Lin::constant(0), &[format!("(= {guard} 1)")]);
                }
                if let Some(far) = &piece.far {
                    m.le_unless(&format!("area_{net}_{index}_far"), &near, &Lin::constant(0), &[format!("(= {far} 0)")]);
                }
                area = &area + &near;
                if let (Some(far), Some(total)) = (&piece.far, area_far.as_mut()) {
                    let share = &length.scaled(k.cont).plus(-k.cont * k.landing_along);
                    let far_share = m.var(&format!("area1_{net}_{index}"), 0, most);
                    let mut unless: Vec<String> = piece.guard.iter().map(|g| off(g)).collect();
                    unless.push(format!("(= {far} 0)"));
                    m.le_unless(&format!("area1_{net}_{index}_share"), &far_share, share, &unless);
                    m.le_unless(&format!("area1_{net}_{index}_near"), &far_share, &Lin::constant(0), &[format!("(= {far} 1)")]);
                    if let Some(guard) = &piece.guard {
                        let gone = [format!("(= {guard} 1)")];
                        m.le_unless(&format!("area1_{net}_{index}_no_pad"), &far_share, &Lin::constant(0), &gone);
                    }
                    *total = &*total + &far_share;
                }
            }
            m.le(&format!("metal1_area_{net}"), &Lin::constant(k.m1_area), &area);
            let strap = Some(Lin::constant(0));
            metal.push(Metal { net: net.clone(), rect: wires.strap.clone(), guard: None, strap, hangs: false });
            m.shape("Metal1", Some(net), wires.strap.clone(), Role::Plain);
            if let (Some(jumper), Some(total)) = (&wires.jumper, area_far) {
                m.le_unless(&format!("metal1_area1_{net}"), &Lin::constant(k.m1_area), &total, &[off(&jumper.on)]);
                *wire_length = &*wire_length + &jumper.length;
                let guard = Some(jumper.on.clone());
                let strap = Some(Lin::constant(1));
                metal.push(Metal { net: net.clone(), rect: jumper.strap.clone(), guard: guard.clone(), strap, hangs: false });
                m.shape_when("Metal1", Some(net), jumper.strap.clone(), Role::Plain, Some(&jumper.on));
                for (end, landing) in jumper.landings.iter().enumerate() {
                    let strap = Some(Lin::constant(end as i64));
                    metal.push(Metal { net: net.clone(), rect: landing.clone(), guard: guard.clone(), strap, hangs: true });
                    m.shape_when("Metal1", Some(net), landing.clone(), Role::Plain, Some(&jumper.on));
                }
            }
        }
        Ok(())
    }

    /// Metal1 edges and the space between every two boxes
    fn metal1_spacing(&mut self) {
        let k = &self.k;
        let m = &mut self.m;
        let metal = &self.metal;
        let m1_margin = (k.m1_b + 1) / 2;
        let jumper_of: BTreeMap<String, String> = self.jumpers.iter().map(|(net, j)| (net.clone(), j.on.clone())).collect();
        for (a, box_a) in metal.iter().enumerate() {
            let unless_a: Vec<String> = box_a.guard.iter().map(|g| off(g)).collect();
            let net = &box_a.net;
            if net != VDD && net != VSS {
                m.le_unless(&format!("metal1_edge_{a}_left"), &Lin::constant(m1_margin), &box_a.rect.x0, &unless_a);
                m.le_unless(&format!("metal1_edge_{a}_right"), &box_a.rect.x1, &self.width.plus(-m1_margin), &unless_a);
            }
            for (b, box_b) in metal.iter().enumerate().skip(a + 1) {
                let other_net = &box_b.net;
                let mut unless = unless_a.clone();
                unless.extend(box_b.guard.iter().map(|g| off(g)));
                if other_net != net {
                    m.apart_unless(&format!("metal1_space_{net}_{a}_{other_net}_{b}"), &box_a.rect, &box_b.rect, k.m1_b, &unless);
                    continue;
                }
                // Two straps of one net that only the jumper joins keep the Metal1 space
                let (Some(on), Some(strap_a), Some(strap_b)) = (jumper_of.get(net), &box_a.strap, &box_b.strap) else {
                    continue;
                };
                let fixed = strap_a.terms.is_empty() && strap_b.terms.is_empty();
                if fixed && strap_a == strap_b {
                    continue;
                }
                unless.push(off(on));
                if !fixed {
                    unless.push(format!("(= {} {})", strap_a.smt(), strap_b.smt()));
                }
                m.apart_unless(&format!("metal1_split_{net}_{a}_{b}"), &box_a.rect, &box_b.rect, k.m1_b, &unless);
            }
        }
    }

    /// M1.e: a Metal1 line that runs beside a wide line for more than M1_e_cr keeps M1_e from it. The
    /// rails are the only lines as wide as M1_e_w, and they span the slice, so the run beside a rail is
    /// the whole length of the other line.
    fn metal1_wide(&mut self) -> Result<(), String> {
        let k = &self.k;
        let m = &mut self.m;
        if let Some(thick) = self.wiring.values().map(|w| w.thickness).find(|t| *t >= k.m1_e_width) {
            return Err(format!("{}: a strap {thick} grid units thick is a wide line, which the model can't space", self.name));
        }
        if 2 * k.rail_half < k.m1_e_width {
            return Ok(());
        }
        // The rails are the first two Metal1 boxes
        for (a, rail) in self.metal.iter().enumerate().take(2) {
            let below = rail.net == VSS;
            for (b, other) in self.metal.iter().enumerate() {
                if other.net == rail.net {
                    continue;
                }
                let run = &other.rect.x1 - &other.rect.x0;
                let (gap_low, gap_high) = if below { (&rail.rect.y1, &other.rect.y0) } else { (&other.rect.y1, &rail.rect.y0) };
                let slack = (gap_high - gap_low).plus(-k.m1_e);
                if m.bounds(&run).1 <= k.m1_e_run || m.bounds(&slack).0 >= 0 {
                    continue;
                }
                let mut parts: Vec<String> = other.guard.iter().map(|g| off(g)).collect();
                parts.push(format!("(<= {} {})", run.smt(), number(k.m1_e_run)));
                parts.push(format!("(<= {} {})", gap_low.plus(k.m1_e).smt(), gap_high.smt()));
                m.assert(&format!("metal1_wide_{}_{a}_{}_{b}", rail.net, other.net), format!("(or {})", parts.join(" ")));
            }
        }
        Ok(())
    }

    /// M1.b within one net: two pieces or landings on one strap that stand out of it on the same side
    /// either join or keep M1_b apart, so that no notch is left between them.
    fn metal1_notches(&mut self) {
        let k = &self.k;
        let m = &mut self.m;
        let metal = &self.metal;
        for (a, box_a) in metal.iter().enumerate() {
            if !box_a.hangs {
                continue;
            }
            let wires = &self.wiring[&box_a.net];
            for (b, box_b) in metal.iter().enumerate().skip(a + 1) {
                if !box_b.hangs || box_b.net != box_a.net {
                    continue;
                }
                for (end, strap) in std::iter::once(&wires.strap).chain(wires.jumper.as_ref().map(|j| &j.strap)).enumerate() {
                    let mut unless: Vec<String> = box_a.guard.iter().chain(box_b.guard.iter()).map(|g| off(g)).collect();
                    let mut elsewhere = false;
                    for held in [&box_a.strap, &box_b.strap] {
                        let on = held.clone().unwrap_or_else(|| Lin::constant(0));
                        if on.terms.is_empty() {
                            elsewhere |= on.constant != end as i64;
                        } else {
                            unless.push(format!("(not (= {} {end}))", on.smt()));
                        }
                    }
                    if elsewhere {
                        continue;
                    }
                    let (ra, rb) = (&box_a.rect, &box_b.rect);
                    unless.push(format!("(and (<= {} {}) (<= {} {}))", ra.x0.smt(), rb.x1.smt(), rb.x0.smt(), ra.x1.smt()));
                    unless.push(format!("(<= {} {})", ra.x1.plus(k.m1_b).smt(), rb.x0.smt()));
                    unless.push(format!("(<= {} {})", rb.x1.plus(k.m1_b).smt(), ra.x0.smt()));
                    let sides = [("above", &ra.y1, &rb.y1, &strap.y1, 1), ("below", &ra.y0, &rb.y0, &strap.y0, -1)];
                    for (side, edge_a, edge_b, edge, sense) in sides {
                        // A box that can't pass the strap's edge on this side leaves no notch there
                        let out_a = (edge_a - edge).scaled(sense);
                        let out_b = (edge_b - edge).scaled(sense);
                        if m.bounds(&out_a).1 <= 0 || m.bounds(&out_b).1 <= 0 {
                            continue;
                        }
                        let mut parts = unless.clone();
                        parts.push(format!("(<= {} 0)", out_a.smt()));
                        parts.push(format!("(<= {} 0)", out_b.smt()));
                        let name = format!("metal1_notch_{}_{side}_{a}_{b}_{end}", box_a.net);
                        m.assert(&name, format!("(or {})", parts.join(" ")));
                    }
                }
            }
        }
    }

    /// Width, then jumpers, then wire length, then the diffusion contacts left out
    fn objectives(&mut self) {
        let m = &mut self.m;
        let mut jumpers_used = Lin::constant(0);
        for (_, jumper) in &self.jumpers {
            jumpers_used = &jumpers_used + &Lin::var(&jumper.on);
        }
        m.objectives.push(("Metal2 jumpers".into(), jumpers_used));
        m.objectives.push(("wire length".into(), self.wire_length.clone()));

        // More contacts where they fit
        let mut missing = Lin::constant(0);
        for stack in &self.stacks {
            let most = if stack.side == Side::N { self.max_n } else { self.max_p };
            missing = &missing + &(&Lin::constant(most) - &Lin::var(&stack.count));
        }
        m.objectives.push(("missing diffusion contacts".into(), missing));
    }

    /// See [`pad_room`]: None where the split columns fit between the rows
    fn pad_room(&self) -> Option<String> {
        if self.gates.iter().all(|(net_n, net_p, _)| net_n == net_p) {
            return None;
        }
        let touches_split = |bridge: &Bridge| {
            let (a, b) = bridge.halves;
            self.halves[a].part != Part::Full || self.halves[b].part != Part::Full
        };
        let bridges: Vec<&Bridge> = self.bridges.iter().filter(|bridge| touches_split(bridge)).collect();
        if bridges.len() > MOST_ROOM_BRIDGES {
            // Too many choices to try each, so the solver alone judges the order
            return None;
        }

        // Each bridge off, or on with the pad at its first or its second half
        let mut best: Option<(i64, Vec<usize>)> = None;
        for choice in 0..3usize.pow(bridges.len() as u32) {
            let states: Vec<usize> = (0..bridges.len()).map(|i| choice / 3usize.pow(i as u32) % 3).collect();
            if let Some((need, gates)) = self.poly_stack(&bridges, &states) {
                if best.as_ref().map_or(true, |(least, _)| need < *least) {
                    best = Some((need, gates));
                }
            }
        }
        let (need, gates) = best?;
        let gap = self.p_y0 - self.n_y1;
        if need <= gap {
            return None;
        }

        let um = |units: i64| format!("{:.3} um", units as f64 * self.m.grid_um);
        let columns: Vec<String> = gates
            .iter()
            .map(|&g| {
                let run = self.gate_run[g];
                let first = self.gate_run.iter().position(|&r| r == run).unwrap_or(0);
                format!("{}/{} (run {}, gate {})", self.gates[g].0, self.gates[g].1, run + 1, g - first + 1)
            })
            .collect();
        let (what, have) = if columns.len() == 1 { ("split column", "has") } else { ("split columns", "have") };
        Some(format!(
            "{what} {} {have} no room for the poly between the rows: the stubs, pads and bridges need {}, the rows leave {}, {} short",
            columns.join(" and "),
            um(need),
            um(gap),
            um(need - gap)
        ))
    }

    /// Height from the NMOS row's top to the PMOS row's bottom that the gate poly needs at one choice
    /// of bridges, with the gates on the tallest stack; None where the choice can never hold (two
    /// bridges that cross). The stack is the longest path through the vertical rules that gate_poly
    /// wrote, each variable held to its declared range, with a node for the fixed coordinates.
    fn poly_stack(&self, bridges: &[&Bridge], states: &[usize]) -> Option<(i64, Vec<usize>)> {
        // Guards at this choice: a half keeps its pad unless a bridge serves it from the other end
        let mut on: BTreeMap<&str, bool> = BTreeMap::new();
        let mut bridged = vec![false; self.halves.len()];
        let mut padded = vec![false; self.halves.len()];
        for bridge in &self.bridges {
            on.insert(&bridge.on, false);
        }
        for (bridge, &state) in bridges.iter().zip(states) {
            if state == 0 {
                continue;
            }
            let (a, b) = bridge.halves;
            on.insert(&bridge.on, true);
            bridged[a] = true;
            bridged[b] = true;
            padded[if state == 1 { a } else { b }] = true;
        }
        for (h, guard) in self.pad_guard.iter().enumerate() {
            if let Some(guard) = guard {
                on.insert(guard, !bridged[h] || padded[h]);
            }
        }

        // Nodes: the fixed coordinates as a source and a sink, then one a variable
        const SOURCE: usize = 0;
        const SINK: usize = 1;
        let mut nodes: BTreeMap<&str, usize> = BTreeMap::new();
        let mut edges: Vec<(usize, usize, i64, Option<usize>)> = Vec::new();
        for rule in &self.heights {
            if rule.guard.as_deref().is_some_and(|guard| !on[guard]) {
                continue;
            }
            let (Some(a), Some(b)) = (lone_variable(&rule.a), lone_variable(&rule.b)) else {
                continue;
            };
            let mut ends = [SOURCE, SINK];
            for (end, name) in ends.iter_mut().zip([a, b]) {
                if let Some(name) = name {
                    let next = nodes.len() + 2;
                    *end = *nodes.entry(name).or_insert(next);
                }
            }
            edges.push((ends[0], ends[1], rule.a.constant - rule.b.constant, Some(rule.gate)));
        }
        for (name, &node) in &nodes {
            let (lo, hi) = self.m.ranges[*name];
            edges.extend([(SOURCE, node, lo, None), (node, SINK, -hi, None)]);
        }

        // Longest path, Bellman-Ford; a rise in the last round is a cycle
        let count = nodes.len() + 2;
        let mut longest: Vec<Option<i64>> = vec![None; count];
        let mut from: Vec<Option<(usize, Option<usize>)>> = vec![None; count];
        longest[SOURCE] = Some(0);
        for round in 0..count {
            let mut rose = false;
            for &(u, v, w, gate) in &edges {
                if let Some(base) = longest[u] {
                    if longest[v].map_or(true, |h| base + w > h) {
                        longest[v] = Some(base + w);
                        from[v] = Some((u, gate));
                        rose = true;
                    }
                }
            }
            if !rose {
                break;
            }
            if round + 1 == count {
                return None;
            }
        }

        // The fixed coordinates are the rows' edges, so the path's length is what the rows lack
        let lack = longest[SINK]?;
        let mut gates = BTreeSet::new();
        let mut node = SINK;
        while let Some((previous, gate)) = from[node] {
            gates.extend(gate);
            node = previous;
        }
        Some((self.p_y0 - self.n_y1 + lack, gates.into_iter().collect()))
    }

    fn finish(self) -> Result<Model, String> {
        if !self.m.conflicts.is_empty() {
            return Err(format!("{}: these constraints can never hold: {}", self.name, self.m.conflicts.join(", ")));
        }
        Ok(self.m)
    }
}

/// The literal that relieves a constraint of a shape that exists only where `guard` is 1
fn off(guard: &str) -> String {
    format!("(= {guard} 0)")
}

#[derive(Debug, Clone, Copy, PartialEq)]
enum Part {
    Full,
    Lower,
    Upper,
}

/// Gate poly of one net in one column: the whole gate, or one half of a split-gate column.
struct Half {
    gate: usize,
    net: String,
    part: Part,
    rect: Rect,
    tag: String,
    x: Lin,
}

struct Bridge {
    halves: (usize, usize),
    on: String,
    rect: Rect,
}

#[derive(Clone)]
struct PolyShape {
    rect: Rect,
    /// The half that owns it, or usize::MAX for a bridge
    owner: usize,
    pad: bool,
    guard: Option<String>,
    /// Halves that a bridge joins
    joins: Vec<usize>,
}

#[derive(Clone)]
struct Jumper {
    on: String,
    track: Lin,
    strap: Rect,
    landings: Vec<Rect>,
    length: Lin,
}

/// A Metal1 box for the spacing rules; `strap` is the strap of its net that it hangs on (0 or 1, or a
/// variable), where the net may have a jumper.
struct Metal {
    net: String,
    rect: Rect,
    guard: Option<String>,
    strap: Option<Lin>,
    /// A piece or a Via1 landing, which hangs on a strap; false for the straps and the rails
    hangs: bool,
}

impl Metal {
    fn fixed(net: &str, rect: Rect) -> Metal {
        Metal { net: net.to_string(), rect, guard: None, strap: None, hangs: false }
    }
}

#[cfg(test)]
pub mod tests {
    use super::*;
    use crate::check::{self, Answer, CheckError, Status, Value};
    use std::path::Path;

    pub fn nand4() -> Topology {
        let column = |n: &str, p: &str, contact_n: bool| Column {
            net_n: n.into(),
            net_p: p.into(),
            contact_n,
            contact_p: true,
        };
        Topology {
            runs: vec![RunSpec {
                gates: vec!["A".into(), "B".into(), "C".into(), "D".into()],
                gate_nets: ["A", "B", "C", "D"].iter().map(|g| (g.to_string(), g.to_string())).collect(),
                columns: vec![
                    column("VSS", "VDD", true),
                    column("n1", "Y", false),
                    column("n2", "VDD", false),
                    column("n3", "Y", false),
                    column("Y", "VDD", true),
                ],
            }],
            inputs: vec!["A".into(), "B".into(), "C".into(), "D".into()],
            outputs: vec!["Y".into()],
        }
    }

    pub fn kit() -> (Template, Rules) {
        let root = concat!(env!("CARGO_MANIFEST_DIR"), "/..");
        let template = Template::load(&Path::new(root).join("tech/slice_template.toml")).unwrap();
        let rules = Rules::load(&template.rules_path().unwrap()).unwrap();
        (template, rules)
    }

    #[test]
    fn nand4_model_is_written() {
        let (template, rules) = kit();
        let model = build("urf_nand4_1", &nand4(), 0.74, 1.12, 6, &template, &rules).unwrap();
        let text = model.to_smt();
        assert!(text.contains("(declare-const sites Int)"));
        assert!(text.contains(":named tracks_distinct"));
        assert_eq!(model.objectives[0].0, "width in sites");
        let parsed = crate::check::parse_model(&text).unwrap();
        assert_eq!(parsed.decls.len(), model.decls.len());
        assert_eq!(parsed.asserts.len(), model.asserts.len());
        assert_eq!(parsed.objectives.len(), 4);
    }

    #[test]
    fn two_runs_get_a_break_variable() {
        let (template, rules) = kit();
        let topology = crate::front::topology("Andor=A&(B|C);").unwrap();
        assert_eq!(topology.runs.len(), 2);
        let model = build("urf_andor_1", &topology, 0.74, 1.12, 12, &template, &rules).unwrap();
        assert!(model.decls.iter().any(|(name, lo, _)| name == "break_1" && *lo == rules.grid_units("Act_b").unwrap()));
    }

    #[test]
    fn pins_stay_on_tracks_and_internal_nets_do_not() {
        let (template, rules) = kit();
        let topology = crate::front::topology("Y=~((A|B)&(C|D));").unwrap();
        let model = build("gate_oai22", &topology, 0.74, 1.12, 10, &template, &rules).unwrap();
        let decl = |name: &str| model.decls.iter().find(|(n, _, _)| n == name).cloned();
        for pin in ["A", "B", "C", "D", "Y"] {
            let (_, low, high) = decl(&format!("row_{pin}")).unwrap();
            assert_eq!((low, high), (template.pins.metal1_first_track, template.pins.metal1_last_track));
            assert!(decl(&format!("strap_y_{pin}")).is_none());
        }
        let m1_a = rules.grid_units("M1_a").unwrap();
        let (_, low, high) = decl("strap_y_nj1").expect("the junction net has a free strap");
        assert!(decl("row_nj1").is_none());
        let lowest = (template.rails.width / 2.0 / rules.grid).round() as i64 + rules.grid_units("M1_b").unwrap() + m1_a / 2;
        assert_eq!((low, high), (lowest, model.height - lowest));
        let strap = strap(&model, "nj1");
        assert_eq!(&strap.y1 - &strap.y0, Lin::constant(m1_a), "an internal strap is a minimum-width wire");
    }

    #[test]
    fn apart_drops_settled_sides_and_reports_impossible_pairs() {
        let mut model = Model::default();
        let low = Rect::fixed(0, 0, 10, 10);
        let high = Rect::fixed(0, 100, 10, 110);
        model.apart("settled", &low, &high, 36);
        assert!(model.asserts.is_empty());
        let moving = Rect::new(Lin::var("x"), Lin::constant(0), Lin::var("x").plus(10), Lin::constant(10));
        model.apart("moving", &low, &moving, 36);
        assert_eq!(model.asserts.len(), 1);
        assert_eq!(model.asserts[0].1, "(or (<= 46 x) (<= (+ x 46) 0))", "only the x sides are open");
        model.apart("overlap", &low, &Rect::fixed(5, 5, 20, 20), 36);
        assert_eq!(model.conflicts, ["overlap"]);
    }

    // Rule groups at their limits. Each case sets one shape of a written model so that its distance
    // to another, measured on the drawn rectangles, is exactly the kit's rule value, and then one grid
    // unit less. The answer checker evaluates the named constraint on both, from the model text.

    type Values = BTreeMap<String, i64>;

    fn nand4_model() -> (Model, Template, Rules) {
        let (template, rules) = kit();
        let topology = crate::front::topology("Y=~(A&B&C&D);").unwrap();
        (build("urf_nand4_1", &topology, 0.74, 1.12, 6, &template, &rules).unwrap(), template, rules)
    }

    /// The Metal2 pitch in grid units
    fn pitch(template: &Template, rules: &Rules) -> i64 {
        grid(template.tracks.metal2_pitch, rules.grid, "tracks.metal2_pitch").unwrap()
    }

    /// Every variable at the low end of its range
    fn lowest(model: &Model) -> Values {
        model.decls.iter().map(|(name, low, _)| (name.clone(), *low)).collect()
    }

    fn answer(values: &Values) -> Answer {
        Answer {
            status: Status::Sat,
            values: values.iter().map(|(name, value)| (name.clone(), Value::Int(*value))).collect(),
            work: None,
            reason: None,
            objectives: BTreeMap::new(),
            model: None,
        }
    }

    /// The objectives of the model text at an assignment, as the answer checker reckons them
    fn objective_values(model: &Model) -> impl Fn(&Values) -> Vec<i64> {
        let parsed = check::parse_model(&model.to_smt()).unwrap();
        move |values: &Values| check::try_objective_values(&parsed, &answer(values).values).unwrap()
    }

    /// The named constraint, read back from the model text and evaluated by the answer checker
    fn holds(model: &Model, name: &str, values: &Values) -> bool {
        let mut parsed = check::parse_model(&model.to_smt()).unwrap();
        parsed.asserts.retain(|assertion| assertion.name.as_deref() == Some(name));
        assert_eq!(parsed.asserts.len(), 1, "the model has no constraint {name}");
        parsed.objectives.clear();
        match check::check(&parsed, &answer(values)) {
            Ok(_) => true,
            Err(CheckError::Violated { .. }) => false,
            Err(error) => panic!("{name}: {error}"),
        }
    }

    /// The one constraint whose name starts with `prefix` and that reads every variable listed
    fn constraint(model: &Model, prefix: &str, reads: &[&str]) -> String {
        let found: Vec<&String> = model
            .asserts
            .iter()
            .filter(|(name, smt)| {
                let words: Vec<&str> = smt.split(['(', ')', ' ']).collect();
                name.starts_with(prefix) && reads.iter().all(|variable| words.contains(variable))
            })
            .map(|(name, _)| name)
            .collect();
        assert_eq!(found.len(), 1, "constraints {prefix}* reading {reads:?}: {found:?}");
        found[0].clone()
    }

    fn shape<'a>(model: &'a Model, layer: &str, net: Option<&str>, pick: impl Fn(&Shape) -> bool) -> &'a Rect {
        let found: Vec<&Shape> =
            model.shapes.iter().filter(|s| s.layer == layer && s.net.as_deref() == net && pick(s)).collect();
        assert_eq!(found.len(), 1, "{layer} {net:?}");
        &found[0].rect
    }

    /// Gate (first) or pad (second) poly of a gate net
    fn poly<'a>(model: &'a Model, net: &str, pad: bool) -> &'a Rect {
        let found: Vec<&Shape> =
            model.shapes.iter().filter(|s| s.layer == "GatPoly" && s.net.as_deref() == Some(net)).collect();
        assert_eq!(found.len(), 2, "{net}");
        &found[pad as usize].rect
    }

    fn pad_contact<'a>(model: &'a Model, net: &str) -> &'a Rect {
        shape(model, "Cont", Some(net), |s| s.role == Role::Plain)
    }

    fn stack<'a>(model: &'a Model, count: &str) -> &'a Rect {
        let found: Vec<&Shape> = model
            .shapes
            .iter()
            .filter(|s| matches!(&s.role, Role::ContactStack { count: name, .. } if name == count))
            .collect();
        assert_eq!(found.len(), 1, "{count}");
        &found[0].rect
    }

    fn strap<'a>(model: &'a Model, net: &str) -> &'a Rect {
        let x0 = Lin::var(&format!("strap_x0_{net}"));
        shape(model, "Metal1", Some(net), |s| s.rect.x0 == x0)
    }

    fn activ(model: &Model, index: usize) -> &Rect {
        &model.shapes.iter().filter(|s| s.layer == "Activ").nth(index).unwrap().rect
    }

    /// Moves `variable` so that the drawn distance `gap` is `target`.
    fn set_gap(values: &mut Values, gap: &Lin, variable: &str, target: i64) {
        let step = *gap.terms.get(variable).unwrap_or_else(|| panic!("{} does not move with {variable}", gap.smt()));
        let missing = target - gap.eval(values).unwrap();
        assert_eq!(missing % step, 0, "{variable} can't make {} exactly {target}", gap.smt());
        *values.get_mut(variable).unwrap() += missing / step;
    }

    /// The constraint holds at the rule value and is broken one grid unit under it.
    fn at_the_rule(model: &Model, name: &str, values: &Values, gap: &Lin, variable: &str, rule: i64) {
        let mut at = values.clone();
        set_gap(&mut at, gap, variable, rule);
        assert!(holds(model, name, &at), "{name} must hold at {rule} grid units");
        set_gap(&mut at, gap, variable, rule - 1);
        assert!(!holds(model, name, &at), "{name} must be broken at {} grid units", rule - 1);
    }

    #[test]
    fn contact_rules_hold_at_their_values() {
        let (model, _, rules) = nand4_model();
        let rule = |key: &str| rules.grid_units(key).unwrap();
        let base = lowest(&model);

        // Cnt_b between the poly contacts of A and B, which sit at one height here
        let gap = &pad_contact(&model, "B").x0 - &pad_contact(&model, "A").x1;
        let name = constraint(&model, "cont_space_", &["pad_x_0", "pad_x_1"]);
        at_the_rule(&model, &name, &base, &gap, "pad_x_1", rule("Cnt_b"));

        // Cnt_f from the first diffusion contact column to gate A
        let gap = &poly(&model, "A", false).x0 - &stack(&model, "cont_count_n_0_0").x1;
        at_the_rule(&model, "cont_gate_0_0_right", &base, &gap, "gate_x_0_0", rule("Cnt_f"));

        // Cnt_c from the top and the bottom of a contact stack to its Activ edge
        let gap = &activ(&model, 0).y1 - &stack(&model, "cont_count_n_0_0").y1;
        at_the_rule(&model, "cont_in_activ_n_0_0", &base, &gap, "cont_y_n_0_0", rule("Cnt_c"));
        let gap = &stack(&model, "cont_count_n_0_0").y0 - &activ(&model, 0).y0;
        at_the_rule(&model, "range_cont_y_n_0_0", &base, &gap, "cont_y_n_0_0", rule("Cnt_c"));

        // Cnt_e from a poly contact to the NMOS Activ
        let gap = &pad_contact(&model, "A").y0 - &activ(&model, 0).y1;
        at_the_rule(&model, "pad_cont_nmos_0", &base, &gap, "pad_y_0", rule("Cnt_e"));
    }

    #[test]
    fn poly_and_activ_rules_hold_at_their_values() {
        let (model, _, rules) = nand4_model();
        let rule = |key: &str| rules.grid_units(key).unwrap();
        let base = lowest(&model);

        // Gat_b from the pad of A to the gate of B, the space of the dropped_spacing fault
        let gap = &poly(&model, "B", false).x0 - &poly(&model, "A", true).x1;
        let name = constraint(&model, "poly_space_", &["pad_x_0", "gate_x_0_1"]);
        at_the_rule(&model, &name, &base, &gap, "gate_x_0_1", rule("Gat_b"));

        // Gat_d from a pad to the NMOS Activ
        let gap = &poly(&model, "A", true).y0 - &activ(&model, 0).y1;
        at_the_rule(&model, "pad_activ_nmos_0", &base, &gap, "pad_y_0", rule("Gat_d"));

        // Act_c, Activ past the first gate
        let gap = &poly(&model, "A", false).x0 - &activ(&model, 0).x0;
        at_the_rule(&model, "act_ext_0_left", &base, &gap, "gate_x_0_0", rule("Act_c"));

        // Half of Gat_b from the slice edge, so that abutting slices keep the space
        let gap = poly(&model, "A", false).x0.clone();
        at_the_rule(&model, "poly_edge_0_left", &base, &gap, "gate_x_0_0", (rule("Gat_b") + 1) / 2);
    }

    #[test]
    fn drawn_enclosures_are_the_kit_values() {
        let (model, _, rules) = nand4_model();
        let rule = |key: &str| rules.grid_units(key).unwrap();
        let values = lowest(&model);
        let size = |rect: &Rect| rect.eval(&values).unwrap();

        // Cnt_d, poly around a poly contact
        let [px0, py0, px1, py1] = size(poly(&model, "A", true));
        let [cx0, cy0, cx1, cy1] = size(pad_contact(&model, "A"));
        assert_eq!([cx0 - px0, cy0 - py0, px1 - cx1, py1 - cy1], [rule("Cnt_d"); 4]);

        // Gat_c, gate poly past both Activ rows
        let [_, gate_low, _, gate_high] = size(poly(&model, "A", false));
        assert_eq!(size(activ(&model, 0))[1] - gate_low, rule("Gat_c"));
        assert_eq!(gate_high - size(activ(&model, 1))[3], rule("Gat_c"));

        // Cnt_a, the contact edge
        assert_eq!([cx1 - cx0, cy1 - cy0], [rule("Cnt_a"); 2]);
    }

    #[test]
    fn uncontacted_gate_pitch_holds_at_gat_b() {
        let (template, rules) = kit();
        let column = |n: &str, p: &str, contacted: bool| Column {
            net_n: n.into(),
            net_p: p.into(),
            contact_n: contacted,
            contact_p: contacted,
        };
        let topology = Topology {
            runs: vec![RunSpec {
                gates: vec!["A".into(), "B".into()],
                gate_nets: vec![("A".into(), "A".into()), ("B".into(), "B".into())],
                columns: vec![column("VSS", "VDD", true), column("n1", "p1", false), column("Y", "Y", true)],
            }],
            inputs: vec!["A".into(), "B".into()],
            outputs: vec!["Y".into()],
        };
        let model = build("series_pair", &topology, 0.74, 1.12, 6, &template, &rules).unwrap();
        let gap = &poly(&model, "B", false).x0 - &poly(&model, "A", false).x1;
        at_the_rule(&model, "pitch_0_1", &lowest(&model), &gap, "gate_x_0_1", rules.grid_units("Gat_b").unwrap());
    }

    #[test]
    fn diffusion_break_holds_at_act_b() {
        let (template, rules) = kit();
        let topology = crate::front::topology("Andor=A&(B|C);").unwrap();
        let model = build("gate_andor", &topology, 0.74, 1.12, 12, &template, &rules).unwrap();
        let gap = &activ(&model, 2).x0 - &activ(&model, 0).x1;
        let act_b = rules.grid_units("Act_b").unwrap();
        for (space, legal) in [(act_b, true), (act_b - 1, false)] {
            let mut values = lowest(&model);
            set_gap(&mut values, &gap, "column_x_1_0", space);
            values.insert("break_1".into(), space);
            assert!(holds(&model, "break_1_width", &values), "the break variable is the drawn gap");
            assert_eq!(holds(&model, "range_break_1", &values), legal, "a break of {space} grid units");
        }
    }

    #[test]
    fn metal1_rules_hold_at_their_values() {
        let (model, template, rules) = nand4_model();
        let rule = |key: &str| rules.grid_units(key).unwrap();
        let mut base = lowest(&model);
        base.insert("strap_x1_A".into(), 100);
        base.insert("strap_x1_B".into(), 1000);

        // M1_a, the strap's length
        let gap = &strap(&model, "A").x1 - &strap(&model, "A").x0;
        at_the_rule(&model, "strap_width_A", &base, &gap, "strap_x1_A", rule("M1_a"));

        // M1_b between the straps of A and B on one track
        let gap = &strap(&model, "B").x0 - &strap(&model, "A").x1;
        let name = constraint(&model, "metal1_space_", &["strap_x1_A", "strap_x0_B", "row_A", "row_B"]);
        at_the_rule(&model, &name, &base, &gap, "strap_x0_B", rule("M1_b"));

        // Half of M1_b from the slice edge
        let gap = strap(&model, "A").x0.clone();
        let name = constraint(&model, "metal1_edge_", &["strap_x0_A"]);
        at_the_rule(&model, &name, &base, &gap, "strap_x0_A", (rule("M1_b") + 1) / 2);

        // M1_c1, Metal1 past the poly contact of A below it
        let piece = shape(&model, "Metal1", Some("A"), |s| s.rect.x0 != strap(&model, "A").x0);
        let low = piece.y0.terms.keys().next().unwrap().clone();
        let gap = &pad_contact(&model, "A").y0 - &piece.y0;
        let name = constraint(&model, "piece_low_", &[&low, "pad_y_0"]);
        at_the_rule(&model, &name, &base, &gap, &low, rule("M1_c1"));

        // V1 landing: V1_a plus V1_c1 on each side, inside the strap
        let track = &Lin::var("track_A").scaled(pitch(&template, &rules)) - &strap(&model, "A").x0;
        let mut values = base.clone();
        values.insert("track_A".into(), 2);
        let landing = rule("V1_a") / 2 + rule("V1_c1");
        at_the_rule(&model, "landing_A_left", &values, &track, "strap_x0_A", landing);
    }

    #[test]
    fn metal1_area_holds_at_m1_d() {
        let (model, _, rules) = nand4_model();
        let strap = strap(&model, "A");
        let piece = shape(&model, "Metal1", Some("A"), |s| s.rect.x0 != strap.x0);
        let variable = |lin: &Lin| lin.terms.keys().next().unwrap().clone();

        // The pad's piece lies on the strap, so the strap is all the Metal1 of A
        let mut values = lowest(&model);
        let [_, y0, _, y1] = strap.eval(&values).unwrap();
        values.insert(variable(&piece.y0), y0);
        values.insert(variable(&piece.y1), y1);

        let square = rules.grid * rules.grid;
        let limit = rules.um("M1_d").unwrap();
        let area = |length: i64| (length * (y1 - y0)) as f64 * square;
        let shortest = (1..).find(|&length| area(length) >= limit - 1e-9).unwrap();
        assert!(area(shortest - 1) < limit);
        for (length, legal) in [(shortest, true), (shortest - 1, false)] {
            values.insert("strap_x1_A".into(), length);
            assert_eq!(holds(&model, "metal1_area_A", &values), legal, "{:.5} um2 of Metal1", area(length));
        }
    }

    #[test]
    fn pin_tracks_stay_off_the_slice_edges() {
        let (model, template, rules) = nand4_model();
        let site = grid(template.site.width, rules.grid, "site.width").unwrap();
        let mut values = lowest(&model);
        values.insert("sites".into(), 4);
        for track in 0..=5 {
            values.insert("track_A".into(), track);
            let x = track * pitch(&template, &rules);
            let inside = 0 < x && x < 4 * site;
            let legal = holds(&model, "range_track_A", &values) && holds(&model, "track_inside_A", &values);
            assert_eq!(legal, inside, "Metal2 track {track} of a 4-site slice");
        }
    }

    #[test]
    fn objectives_order_two_layouts() {
        let (model, _, _) = nand4_model();
        let names: Vec<&str> = model.objectives.iter().map(|(name, _)| name.as_str()).collect();
        assert_eq!(names, ["width in sites", "Metal2 jumpers", "wire length", "missing diffusion contacts"]);
        let objectives = objective_values(&model);

        // Every contact stack as tall as its Activ allows
        let mut full = lowest(&model);
        for (name, _, high) in &model.decls {
            if name.starts_with("cont_count_") {
                full.insert(name.clone(), *high);
            }
        }
        full.insert("sites".into(), 5);
        full.insert("strap_x1_A".into(), 100);
        let best = objectives(&full);
        assert_eq!(best[1], 0, "no jumper");
        assert_eq!(best[3], 0, "no contact is missing");

        let mut wider = full.clone();
        wider.insert("sites".into(), 6);
        assert!(objectives(&wider)[0] > best[0], "six sites must cost more than five");

        let mut longer = full.clone();
        longer.insert("strap_x1_A".into(), 120);
        assert_eq!(objectives(&longer)[2] - best[2], 20, "a strap 20 units longer");

        let mut fewer = full.clone();
        *fewer.get_mut("cont_count_p_0_0").unwrap() -= 1;
        assert_eq!(objectives(&fewer)[3], 1, "one contact missing");
    }

    // The second wiring layer. Each case turns a jumper on in a written model and moves one of its
    // variables to the limit of a rule and one grid unit past it.

    /// The leaf's first `cap` orders with the fewest runs and its device widths
    fn leaf_orders(cap: usize) -> (Vec<Topology>, f64, f64) {
        let (template, _) = kit();
        let root = concat!(env!("CARGO_MANIFEST_DIR"), "/..");
        let text = std::fs::read_to_string(Path::new(root).join("cdl/urf_tgmux2_1.cdl")).unwrap();
        let leaf = crate::schematic::parse(&text, &template).unwrap();
        let (nmos, pmos) = crate::schematic::sizes(&leaf, &template).unwrap();
        (crate::schematic::topologies(&leaf, cap).unwrap().0, nmos, pmos)
    }

    fn leaf_model(reserved: &[i64]) -> Model {
        let (template, rules) = kit();
        let (topologies, nmos, pmos) = leaf_orders(1);
        build_with("urf_tgmux2_1", &topologies[0], nmos, pmos, 7, reserved, &template, &rules).unwrap()
    }

    fn with_jumper(model: &Model, net: &str, track: i64) -> Values {
        let mut values = lowest(model);
        values.insert("sites".into(), 7);
        values.insert(format!("jumper_{net}"), 1);
        values.insert(format!("jumper_track_{net}"), track);
        values
    }

    #[test]
    fn jumper_keeps_off_every_pin_track() {
        let model = leaf_model(&[]);
        for pin in ["A0", "A1", "S", "Y"] {
            for net in ["A0", "A1", "S", "SB", "Y"] {
                let name = format!("jumper_{net}_off_track_{pin}");
                let mut values = with_jumper(&model, net, 3);
                values.insert(format!("track_{pin}"), 4);
                assert!(holds(&model, &name, &values), "{name} with the jumper one track away");
                values.insert(format!("track_{pin}"), 3);
                assert!(!holds(&model, &name, &values), "{name} with the jumper on the pin's track");
                values.insert(format!("jumper_{net}"), 0);
                assert!(holds(&model, &name, &values), "{name} with no jumper");
            }
        }
    }

    #[test]
    fn jumper_keeps_off_another_pins_landing() {
        let model = leaf_model(&[]);
        let (template, rules) = kit();
        let landing = (rules.grid_units("V1_a").unwrap() + 2 * rules.grid_units("V1_c1").unwrap()) / 2;
        let x = 3 * pitch(&template, &rules);
        let name = "jumper_SB_off_landing_A0_0";
        let mut values = with_jumper(&model, "SB", 3);

        // A0's strap ending one grid unit short of a whole landing on track 3, from either side
        values.insert("strap_x0_A0".into(), x - landing + 1);
        values.insert("strap_x1_A0".into(), x + 200);
        assert!(holds(&model, name, &values));
        values.insert("strap_x0_A0".into(), x - landing);
        assert!(!holds(&model, name, &values));
        values.insert("strap_x0_A0".into(), x - 200);
        values.insert("strap_x1_A0".into(), x + landing - 1);
        assert!(holds(&model, name, &values));
        values.insert("strap_x1_A0".into(), x + landing);
        assert!(!holds(&model, name, &values));
    }

    #[test]
    fn jumper_stays_off_the_edge_tracks() {
        let model = leaf_model(&[]);
        for track in 0..=7 {
            let values = with_jumper(&model, "Y", track);
            let legal = holds(&model, "range_jumper_track_Y", &values) && holds(&model, "jumper_inside_Y", &values);
            assert_eq!(legal, (1..7).contains(&track), "jumper on track {track} of a 7-site slice");
        }
    }

    #[test]
    fn jumper_stays_off_reserved_tracks() {
        let model = leaf_model(&[2, 5]);
        for track in 1..7 {
            let values = with_jumper(&model, "SB", track);
            let clear = ["jumper_SB_off_reserved_2", "jumper_SB_off_reserved_5"].iter().all(|n| holds(&model, n, &values));
            assert_eq!(clear, track != 2 && track != 5, "jumper on track {track}");
        }
        let mut off = with_jumper(&model, "SB", 2);
        off.insert("jumper_SB".into(), 0);
        assert!(holds(&model, "jumper_SB_off_reserved_2", &off));
        assert!(!leaf_model(&[]).asserts.iter().any(|(name, _)| name.contains("reserved")));
    }

    #[test]
    fn two_jumpers_never_share_a_track() {
        // Tracks one pitch apart leave pitch - Mn_a of Metal2 space, which is more than Mn_b, so one
        // track is the only way for two jumpers to come closer than the Metal2 space.
        let model = leaf_model(&[]);
        let (template, rules) = kit();
        let m2 = |key: &str| rules.grid_units(key).unwrap();
        assert!(pitch(&template, &rules) - m2("Mn_a") >= m2("Mn_b"));
        let mut values = with_jumper(&model, "SB", 3);
        values.insert("jumper_Y".into(), 1);
        values.insert("jumper_track_Y".into(), 4);
        assert!(holds(&model, "jumper_SB_apart_Y", &values));
        values.insert("jumper_track_Y".into(), 3);
        assert!(!holds(&model, "jumper_SB_apart_Y", &values));
        values.insert("jumper_Y".into(), 0);
        assert!(holds(&model, "jumper_SB_apart_Y", &values));
    }

    #[test]
    fn jumper_vias_keep_the_via1_space() {
        let model = leaf_model(&[]);
        let (_, rules) = kit();
        let values = with_jumper(&model, "SB", 3);
        let via = rules.grid_units("V1_a").unwrap();
        let gap = &(&Lin::var("strap1_y_SB") - &Lin::var("strap_y_SB")).plus(-via);
        at_the_rule(&model, "jumper_SB_via_space", &values, gap, "strap1_y_SB", rules.grid_units("V1_b").unwrap());
    }

    #[test]
    fn second_strap_meets_the_metal1_area_alone() {
        let model = leaf_model(&[]);
        let (_, rules) = kit();
        let mut values = with_jumper(&model, "SB", 3);
        let tall = rules.grid_units("V1_a").unwrap() + 2 * rules.grid_units("V1_c").unwrap();
        let least = (rules.area_units("M1_d").unwrap() + tall - 1) / tall;
        values.insert("strap1_x0_SB".into(), 100);
        values.insert("strap1_x1_SB".into(), 100 + least);
        assert!(holds(&model, "metal1_area1_SB", &values), "{least} grid units long");
        values.insert("strap1_x1_SB".into(), 100 + least - 1);
        assert!(!holds(&model, "metal1_area1_SB", &values), "one grid unit shorter");
        values.insert("jumper_SB".into(), 0);
        assert!(holds(&model, "metal1_area1_SB", &values), "no jumper, no second strap");
    }

    #[test]
    fn two_straps_of_one_net_keep_the_metal1_space() {
        let model = leaf_model(&[]);
        let (_, rules) = kit();
        let mut values = with_jumper(&model, "SB", 3);
        for name in ["strap_x0_SB", "strap1_x0_SB"] {
            values.insert(name.into(), 100);
        }
        for name in ["strap_x1_SB", "strap1_x1_SB"] {
            values.insert(name.into(), 300);
        }
        let lower = strap(&model, "SB").clone();
        let upper = shape(&model, "Metal1", Some("SB"), |s| s.rect.x0 == Lin::var("strap1_x0_SB")).clone();
        let gap = &upper.y0 - &lower.y1;
        let name = constraint(&model, "metal1_split_SB_", &["strap_y_SB", "strap1_y_SB", "strap_x0_SB", "strap1_x0_SB"]);
        at_the_rule(&model, &name, &values, &gap, "strap1_y_SB", rules.grid_units("M1_b").unwrap());
    }

    #[test]
    fn split_column_halves_take_the_nets_of_their_rows() {
        // The leaf's transmission-gate order A0 [SB/S] Y [S/SB] A1
        let (template, rules) = kit();
        let (topologies, nmos, pmos) = leaf_orders(100_000);
        let split = topologies.iter().find(|t| t.runs.iter().any(|r| r.gates.iter().any(|g| g.contains('/')))).unwrap();
        let model = build("urf_tgmux2_1", split, nmos, pmos, 7, &template, &rules).unwrap();
        let net_of = |pick: &dyn Fn(&Rect) -> bool| {
            let found: Vec<&Shape> = model.shapes.iter().filter(|s| s.layer == "GatPoly" && pick(&s.rect)).collect();
            assert_eq!(found.len(), 1);
            found[0].net.clone().unwrap()
        };
        let mut nets = Vec::new();
        for (name, _, _) in &model.decls {
            let Some(gate) = name.strip_prefix("stub_top_") else {
                continue;
            };
            let pad = |half: &str| net_of(&|r: &Rect| r.x0.terms.contains_key(&format!("pad_x_{gate}_{half}")));
            let lower = net_of(&|r: &Rect| r.y1 == Lin::var(name));
            let upper = net_of(&|r: &Rect| r.y0 == Lin::var(&format!("stub_bottom_{gate}")));
            nets.push([lower, pad("n"), upper, pad("p")]);
        }
        assert_eq!(nets, [["SB", "SB", "S", "S"], ["S", "S", "SB", "SB"]]);
    }

    /// The Metal1 pieces of a net, by their number in the model, in the order of its attachments
    fn pieces_of(model: &Model, net: &str) -> Vec<String> {
        model
            .shapes
            .iter()
            .filter(|s| s.layer == "Metal1" && s.net.as_deref() == Some(net))
            .filter_map(|s| s.rect.y0.terms.keys().find_map(|v| v.strip_prefix("piece_y0_")).map(String::from))
            .collect()
    }

    #[test]
    fn piece_on_the_second_strap_adds_nothing_to_the_first() {
        let model = leaf_model(&[]);
        let (_, rules) = kit();
        let mut values = with_jumper(&model, "A1", 3);
        let strap = strap(&model, "A1").clone();
        let thick = (&strap.y1 - &strap.y0).constant;
        let least = (rules.area_units("M1_d").unwrap() + thick - 1) / thick;
        values.insert("strap_x0_A1".into(), 100);
        values.insert("strap_x1_A1".into(), 100 + least - 1);

        // Every A1 piece as tall as the slice, and on the second strap
        let pieces = pieces_of(&model, "A1");
        assert_eq!(pieces.len(), 2);
        for piece in &pieces {
            values.insert(format!("piece_y1_{piece}"), model.height);
            values.insert(format!("far_{piece}"), 1);
        }
        assert!(!holds(&model, "metal1_area_A1", &values), "a strap one grid unit short");
        values.insert("strap_x1_A1".into(), 100 + least);
        assert!(holds(&model, "metal1_area_A1", &values), "{least} grid units long");
    }

    /// The kit's rules with one value changed
    fn rules_with(key: &str, value: f64) -> Rules {
        let (template, _) = kit();
        let text = std::fs::read_to_string(template.rules_path().unwrap()).unwrap();
        let mut json: serde_json::Value = serde_json::from_str(&text).unwrap();
        json["drc_rules"][key] = serde_json::json!(value);
        Rules::parse(&json.to_string(), "changed").unwrap()
    }

    #[test]
    fn recipes_that_would_break_a_width_or_enclosure_stop_the_build() {
        let (template, rules) = kit();
        let um = |key: &str| rules.um(key).unwrap();
        let build_with = |rules: &Rules| build("urf_nand4_1", &nand4(), 0.74, 1.12, 6, &template, rules);
        assert!(build_with(&rules_with("M1_a", um("Cnt_a"))).is_ok(), "pieces exactly M1_a wide");
        let error = build_with(&rules_with("M1_a", um("Cnt_a") + 0.005)).unwrap_err();
        assert!(error.contains("M1_a"), "{error}");
        let exact = (um("Mn_a") - um("V1_a")) / 2.0;
        assert!(build_with(&rules_with("Mn_c", exact)).is_ok(), "Via1 enclosed by exactly Mn_c");
        let error = build_with(&rules_with("Mn_c", exact + 0.005)).unwrap_err();
        assert!(error.contains("Mn_c"), "{error}");
    }

    #[test]
    fn narrow_device_and_overlapping_rows_stop_the_build() {
        let (template, rules) = kit();
        let error = build("urf_nand4_1", &nand4(), 0.74, 3.0, 6, &template, &rules).unwrap_err();
        assert!(error.contains("overlap"), "{error}");
        let error = build("urf_nand4_1", &nand4(), 0.15, 1.12, 6, &template, &rules).unwrap_err();
        assert!(error.contains("too narrow"), "{error}");
    }

    #[test]
    fn strap_as_thick_as_a_wide_line_stops_the_build() {
        // A pin strap is as tall as a Via1 landing, 0.21 um
        let (template, rules) = kit();
        let um = |key: &str| rules.um(key).unwrap();
        let landing = um("V1_a") + 2.0 * um("V1_c");
        let build_with = |rules: &Rules| build("urf_nand4_1", &nand4(), 0.74, 1.12, 6, &template, rules);
        let error = build_with(&rules_with("M1_e_w", landing)).unwrap_err();
        assert!(error.contains("a strap 42 grid units thick is a wide line"), "{error}");
        assert!(build_with(&rules_with("M1_e_w", landing + rules.grid)).is_ok(), "every strap one grid unit thinner");
    }

    #[test]
    fn contact_stack_spans_its_contacts_and_the_spaces_between() {
        let (model, _, rules) = nand4_model();
        let rule = |key: &str| rules.grid_units(key).unwrap();
        let count = "cont_count_p_0_0";
        let rect = stack(&model, count);
        let most = highest(&model, count);
        assert!(most >= 3, "{most} contacts fit the PMOS");
        let mut values = lowest(&model);
        for contacts in 1..=most {
            values.insert(count.into(), contacts);
            let [_, y0, _, y1] = rect.eval(&values).unwrap();
            assert_eq!(y1 - y0, contacts * rule("Cnt_a") + (contacts - 1) * rule("Cnt_b"), "{contacts} contacts");
        }
    }

    #[test]
    fn jumper_metal2_meets_the_area_at_its_least_length() {
        let model = leaf_model(&[]);
        let (_, rules) = kit();
        let width = rules.grid_units("Mn_a").unwrap();
        let square = rules.grid * rules.grid;
        let limit = rules.um("Mn_d").unwrap();
        let least = (1..).find(|&length| (length * width) as f64 * square >= limit - 1e-9).unwrap();
        for net in ["SB", "A1"] {
            let values = with_jumper(&model, net, 3);
            let gap = &Lin::var(&format!("jumper_y1_{net}")) - &Lin::var(&format!("jumper_y0_{net}"));
            at_the_rule(&model, &format!("jumper_{net}_area"), &values, &gap, &format!("jumper_y1_{net}"), least);
        }
    }

    #[test]
    fn area_shares_take_a_piece_as_tall_as_the_slice() {
        let model = leaf_model(&[]);
        let (_, rules) = kit();
        let cont = rules.grid_units("Cnt_a").unwrap();
        let landing = rules.grid_units("V1_a").unwrap() + 2 * rules.grid_units("V1_c").unwrap();
        let thick = {
            let strap = strap(&model, "A1");
            (&strap.y1 - &strap.y0).constant
        };
        let mut values = with_jumper(&model, "A1", 3);
        let pieces = pieces_of(&model, "A1");
        assert_eq!(pieces.len(), 2);
        for (index, piece) in pieces.iter().enumerate() {
            values.insert(format!("piece_y0_{piece}"), 0);
            values.insert(format!("piece_y1_{piece}"), model.height);
            for (far, share, strap_thickness) in [(0, format!("area_A1_{index}"), thick), (1, format!("area1_A1_{index}"), landing)] {
                values.insert(format!("far_{piece}"), far);
                let whole = model.height * cont - cont * strap_thickness;
                values.insert(share.clone(), whole);
                assert!(holds(&model, &format!("{share}_share"), &values), "{share} at {whole}");
                assert!(holds(&model, &format!("range_{share}"), &values), "{share} at {whole}");
                values.insert(share.clone(), whole + 1);
                assert!(!holds(&model, &format!("{share}_share"), &values), "{share} at {}", whole + 1);
                values.insert(share, 0);
            }
        }
    }

    #[test]
    fn piece_left_out_with_its_pad_adds_nothing_to_either_strap() {
        let model = leaf_model(&[]);
        let mut found = 0;
        for (name, smt) in &model.asserts {
            let Some(share) = name.strip_suffix("_no_pad") else {
                continue;
            };
            let guard = smt.split(['(', ')', ' ']).find(|word| word.starts_with("pad_on_")).unwrap();
            let net = share.trim_start_matches("area1_").trim_start_matches("area_");
            let net = &net[..net.rfind('_').unwrap()];
            let mut values = with_jumper(&model, net, 3);
            for (pad, area, legal) in [(0, 0, true), (0, 1, false), (1, 1, true)] {
                values.insert(guard.into(), pad);
                values.insert(share.into(), area);
                assert_eq!(holds(&model, name, &values), legal, "{name} with {guard} = {pad} and {share} = {area}");
            }
            found += 1;
        }
        assert!(found >= 4, "{found} shares of pieces on pads");
    }

    /// The least margin from a slice edge that keeps `space` between the shapes of two abutting slices
    fn half_space(space: i64) -> i64 {
        (0..).find(|margin| 2 * margin >= space).unwrap()
    }

    fn variable(lin: &Lin) -> String {
        assert_eq!(lin.terms.len(), 1, "{} is not one variable", lin.smt());
        lin.terms.keys().next().unwrap().clone()
    }

    /// The Metal1 piece of `net` over the contact whose left edge is `x0`
    fn piece<'a>(model: &'a Model, net: &str, x0: &Lin) -> &'a Rect {
        let on_piece = |s: &Shape| s.rect.y0.terms.keys().any(|v| v.starts_with("piece_y0_"));
        shape(model, "Metal1", Some(net), |s| s.rect.x0 == *x0 && on_piece(s))
    }

    fn highest(model: &Model, name: &str) -> i64 {
        model.decls.iter().find(|(declared, _, _)| declared == name).unwrap().2
    }

    #[test]
    fn contact_to_gate_holds_at_cnt_f_on_both_sides() {
        let (model, _, rules) = nand4_model();
        let rule = |key: &str| rules.grid_units(key).unwrap();
        let base = lowest(&model);

        // Column 1, between gates A and B, with a PMOS stack only
        let column = stack(&model, "cont_count_p_0_1");
        let gap = &column.x0 - &poly(&model, "A", false).x1;
        at_the_rule(&model, "cont_gate_0_1_left", &base, &gap, "column_x_0_1", rule("Cnt_f"));
        let gap = &poly(&model, "B", false).x0 - &column.x1;
        at_the_rule(&model, "cont_gate_0_1_right", &base, &gap, "column_x_0_1", rule("Cnt_f"));

        // The last column, right of gate D
        let gap = &stack(&model, "cont_count_n_0_4").x0 - &poly(&model, "D", false).x1;
        at_the_rule(&model, "cont_gate_0_4_left", &base, &gap, "column_x_0_4", rule("Cnt_f"));

        // Gate pitch across a contacted column
        let gap = &poly(&model, "B", false).x0 - &poly(&model, "A", false).x1;
        at_the_rule(&model, "pitch_0_1", &base, &gap, "gate_x_0_1", 2 * rule("Cnt_f") + rule("Cnt_a"));
    }

    #[test]
    fn activ_keeps_its_margins_on_both_sides() {
        let (model, template, rules) = nand4_model();
        let rule = |key: &str| rules.grid_units(key).unwrap();
        let base = lowest(&model);

        // Abutting slices keep Act_b between their Activ, and pSD past the slice edge still encloses P+ Activ
        let psd_past = grid(template.wells.psd_past_side, rules.grid, "wells.psd_past_side").unwrap();
        let margin = (0..).find(|&m| 2 * m >= rule("Act_b") && m + psd_past >= rule("pSD_c")).unwrap();
        let gap = activ(&model, 0).x0.clone();
        at_the_rule(&model, "act_edge_0_left", &base, &gap, "column_x_0_0", margin);
        let gap = &model.width - &activ(&model, 1).x1;
        at_the_rule(&model, "act_edge_0_right", &base, &gap, "column_x_0_4", margin);

        // Act_c past the last gate
        let gap = &activ(&model, 0).x1 - &poly(&model, "D", false).x1;
        at_the_rule(&model, "act_ext_0_right", &base, &gap, "column_x_0_4", rule("Act_c"));
    }

    #[test]
    fn pad_and_stack_rules_hold_on_the_pmos_row() {
        let (model, _, rules) = nand4_model();
        let rule = |key: &str| rules.grid_units(key).unwrap();
        let base = lowest(&model);
        let pmos = activ(&model, 1);

        // Cnt_e and Gat_d from the poly contact and the pad of A to the PMOS Activ
        let gap = &pmos.y0 - &pad_contact(&model, "A").y1;
        at_the_rule(&model, "pad_cont_pmos_0", &base, &gap, "pad_y_0", rule("Cnt_e"));
        let gap = &pmos.y0 - &poly(&model, "A", true).y1;
        at_the_rule(&model, "pad_activ_pmos_0", &base, &gap, "pad_y_0", rule("Gat_d"));

        // Cnt_c from the top and the bottom of a PMOS stack to its Activ edge
        let contacts = stack(&model, "cont_count_p_0_0");
        let gap = &pmos.y1 - &contacts.y1;
        at_the_rule(&model, "cont_in_activ_p_0_0", &base, &gap, "cont_y_p_0_0", rule("Cnt_c"));
        let gap = &contacts.y0 - &pmos.y0;
        at_the_rule(&model, "range_cont_y_p_0_0", &base, &gap, "cont_y_p_0_0", rule("Cnt_c"));
    }

    #[test]
    fn contact_to_pad_holds_at_cnt_f() {
        let (model, _, rules) = nand4_model();
        let cnt_f = rules.grid_units("Cnt_f").unwrap();
        let base = lowest(&model);
        let pad = poly(&model, "A", true);
        let nmos = stack(&model, "cont_count_n_0_0");
        let pmos = stack(&model, "cont_count_p_0_0");

        // Pad of A above the NMOS stack of column 0 and below its PMOS stack
        let name = constraint(&model, "cont_poly_", &["cont_y_n_0_0", "pad_y_0"]);
        at_the_rule(&model, &name, &base, &(&pad.y0 - &nmos.y1), "pad_y_0", cnt_f);
        let upper = constraint(&model, "cont_poly_", &["cont_y_p_0_0", "pad_y_0"]);
        at_the_rule(&model, &upper, &base, &(&pmos.y0 - &pad.y1), "pad_y_0", cnt_f);

        // Beside the NMOS stack, with the stack at the top of its range so that it reaches the pad's level
        let mut level = base.clone();
        level.insert("cont_y_n_0_0".into(), highest(&model, "cont_y_n_0_0"));
        at_the_rule(&model, &name, &level, &(&pad.x0 - &nmos.x1), "pad_x_0", cnt_f);
        at_the_rule(&model, &name, &level, &(&nmos.x0 - &pad.x1), "pad_x_0", cnt_f);
    }

    #[test]
    fn pad_to_activ_holds_at_gat_d() {
        let (model, _, rules) = nand4_model();
        let gat_d = rules.grid_units("Gat_d").unwrap();
        let base = lowest(&model);
        let pad = poly(&model, "A", true);
        let (nmos, pmos) = (activ(&model, 0), activ(&model, 1));

        // Poly 1 is the pad of A: above the NMOS Activ and below the PMOS Activ
        at_the_rule(&model, "poly_activ_1_0_n", &base, &(&pad.y0 - &nmos.y1), "pad_y_0", gat_d);
        at_the_rule(&model, "poly_activ_1_0_p", &base, &(&pmos.y0 - &pad.y1), "pad_y_0", gat_d);

        // Beside each Activ, at the end of the pad's range that reaches it
        at_the_rule(&model, "poly_activ_1_0_n", &base, &(&nmos.x0 - &pad.x1), "pad_x_0", gat_d);
        let mut high = base.clone();
        high.insert("pad_y_0".into(), highest(&model, "pad_y_0"));
        at_the_rule(&model, "poly_activ_1_0_p", &high, &(&pad.x0 - &pmos.x1), "pad_x_0", gat_d);
    }

    #[test]
    fn gate_to_the_other_run_holds_at_gat_d() {
        let (template, rules) = kit();
        let topology = crate::front::topology("Andor=A&(B|C);").unwrap();
        let model = build("gate_andor", &topology, 0.74, 1.12, 12, &template, &rules).unwrap();
        let gat_d = rules.grid_units("Gat_d").unwrap();
        let base = lowest(&model);
        let (gate_a, gate_last) = (poly(&model, "A", false), poly(&model, "Andor_n", false));

        // Gate A (poly 0) left and right of the second run's Activ (2 and 3)
        let gap = &activ(&model, 2).x0 - &gate_a.x1;
        at_the_rule(&model, "poly_activ_0_1_n", &base, &gap, "column_x_1_0", gat_d);
        let gap = &gate_a.x0 - &activ(&model, 3).x1;
        at_the_rule(&model, "poly_activ_0_1_p", &base, &gap, "gate_x_0_0", gat_d);

        // The second run's gate (poly 6) right of the first run's Activ
        let gap = &gate_last.x0 - &activ(&model, 1).x1;
        at_the_rule(&model, "poly_activ_6_0_p", &base, &gap, "gate_x_1_0", gat_d);

        // Runs in order: the second run's gate may abut the first run's last gate but never overlap it
        let gap = &gate_last.x0 - &poly(&model, "C", false).x1;
        at_the_rule(&model, "order_run_1", &base, &gap, "gate_x_1_0", 0);
    }

    #[test]
    fn poly_space_holds_at_gat_b_on_every_side() {
        let (model, _, rules) = nand4_model();
        let gat_b = rules.grid_units("Gat_b").unwrap();
        let base = lowest(&model);
        let (gate_a, gate_b) = (poly(&model, "A", false), poly(&model, "B", false));
        let (pad_a, pad_b) = (poly(&model, "A", true), poly(&model, "B", true));

        // Pad of A right of gate B
        let name = constraint(&model, "poly_space_", &["pad_x_0", "gate_x_0_1"]);
        at_the_rule(&model, &name, &base, &(&pad_a.x0 - &gate_b.x1), "pad_x_0", gat_b);

        // Gates A and B in either order
        let name = constraint(&model, "poly_space_", &["gate_x_0_0", "gate_x_0_1"]);
        at_the_rule(&model, &name, &base, &(&gate_b.x0 - &gate_a.x1), "gate_x_0_1", gat_b);
        at_the_rule(&model, &name, &base, &(&gate_a.x0 - &gate_b.x1), "gate_x_0_0", gat_b);

        // Pads of A and B side by side and one above the other, in either order
        let name = constraint(&model, "poly_space_", &["pad_x_0", "pad_x_1"]);
        at_the_rule(&model, &name, &base, &(&pad_b.x0 - &pad_a.x1), "pad_x_1", gat_b);
        at_the_rule(&model, &name, &base, &(&pad_a.x0 - &pad_b.x1), "pad_x_0", gat_b);
        at_the_rule(&model, &name, &base, &(&pad_b.y0 - &pad_a.y1), "pad_y_1", gat_b);
        at_the_rule(&model, &name, &base, &(&pad_a.y0 - &pad_b.y1), "pad_y_0", gat_b);
    }

    #[test]
    fn contact_space_holds_at_cnt_b_on_every_side() {
        let (model, _, rules) = nand4_model();
        let cnt_b = rules.grid_units("Cnt_b").unwrap();
        let base = lowest(&model);

        // Poly contacts of A and B: B left of A, and one above the other in either order
        let (a, b) = (pad_contact(&model, "A"), pad_contact(&model, "B"));
        let name = constraint(&model, "cont_space_", &["pad_x_0", "pad_x_1"]);
        at_the_rule(&model, &name, &base, &(&a.x0 - &b.x1), "pad_x_0", cnt_b);
        at_the_rule(&model, &name, &base, &(&b.y0 - &a.y1), "pad_y_1", cnt_b);
        at_the_rule(&model, &name, &base, &(&a.y0 - &b.y1), "pad_y_0", cnt_b);

        // PMOS stacks of columns 0 and 1 side by side
        let (first, second) = (stack(&model, "cont_count_p_0_0"), stack(&model, "cont_count_p_0_1"));
        let name = constraint(&model, "cont_space_", &["cont_y_p_0_0", "cont_y_p_0_1"]);
        at_the_rule(&model, &name, &base, &(&second.x0 - &first.x1), "column_x_0_1", cnt_b);

        // Poly contact of A above the NMOS stack of column 0
        let nmos = stack(&model, "cont_count_n_0_0");
        let name = constraint(&model, "cont_space_", &["cont_y_n_0_0", "pad_y_0"]);
        at_the_rule(&model, &name, &base, &(&a.y0 - &nmos.y1), "cont_y_n_0_0", cnt_b);
    }

    #[test]
    fn poly_keeps_half_of_gat_b_from_both_slice_edges() {
        let (model, _, rules) = nand4_model();
        let margin = half_space(rules.grid_units("Gat_b").unwrap());
        let base = lowest(&model);

        let right = constraint(&model, "poly_edge_", &["pad_x_0", "sites"]);
        let pad = poly(&model, "A", true);
        at_the_rule(&model, &right.replace("_right", "_left"), &base, &pad.x0, "pad_x_0", margin);
        at_the_rule(&model, &right, &base, &(&model.width - &pad.x1), "pad_x_0", margin);

        let right = constraint(&model, "poly_edge_", &["gate_x_0_3", "sites"]);
        let gate = poly(&model, "D", false);
        at_the_rule(&model, &right, &base, &(&model.width - &gate.x1), "gate_x_0_3", margin);
    }

    #[test]
    fn pad_touches_its_gate_on_either_side() {
        let (model, _, _) = nand4_model();
        let base = lowest(&model);
        let (gate, pad) = (poly(&model, "A", false), poly(&model, "A", true));

        // Overlap of pad and gate: zero where they abut, and one grid unit apart is open poly
        at_the_rule(&model, "pad_touch_0_left", &base, &(&gate.x1 - &pad.x0), "pad_x_0", 0);
        at_the_rule(&model, "pad_touch_0_right", &base, &(&pad.x1 - &gate.x0), "pad_x_0", 0);
    }

    #[test]
    fn metal1_space_and_edges_hold_on_every_side() {
        let (model, _, rules) = nand4_model();
        let m1_b = rules.grid_units("M1_b").unwrap();
        let mut base = lowest(&model);
        base.insert("strap_x1_A".into(), 1000);
        base.insert("strap_x1_B".into(), 100);
        let (a, b) = (strap(&model, "A"), strap(&model, "B"));

        // Strap A right of strap B on one track
        let name = constraint(&model, "metal1_space_", &["strap_x0_A", "strap_x1_B", "row_A", "row_B"]);
        at_the_rule(&model, &name, &base, &(&a.x0 - &b.x1), "strap_x0_A", m1_b);

        // The piece on the NMOS stack of Y below strap A and above it
        let nmos = piece(&model, "Y", &stack(&model, "cont_count_n_0_0").x0);
        let (low, high) = (variable(&nmos.y0), variable(&nmos.y1));
        let name = constraint(&model, "metal1_space_", &[&high, "row_A"]);
        at_the_rule(&model, &name, &base, &(&a.y0 - &nmos.y1), &high, m1_b);
        let mut tall = base.clone();
        tall.insert(high.clone(), model.height);
        at_the_rule(&model, &name, &tall, &(&nmos.y0 - &a.y1), &low, m1_b);

        // The pad piece of A above the VSS rail and below the VDD rail
        let pad = piece(&model, "A", &pad_contact(&model, "A").x0);
        let (low, high) = (variable(&pad.y0), variable(&pad.y1));
        let vss = shape(&model, "Metal1", Some(VSS), |s| s.role == Role::Rail);
        let vdd = shape(&model, "Metal1", Some(VDD), |s| s.role == Role::Rail);
        let name = constraint(&model, "metal1_space_VSS_", &[&low, "sites"]);
        at_the_rule(&model, &name, &base, &(&pad.y0 - &vss.y1), &low, m1_b);
        let name = constraint(&model, "metal1_space_VDD_", &[&high, "sites"]);
        at_the_rule(&model, &name, &base, &(&vdd.y0 - &pad.y1), &high, m1_b);

        // Half of M1_b from the right slice edge for strap A, and from both edges for its pad piece
        let margin = half_space(m1_b);
        let name = constraint(&model, "metal1_edge_", &["strap_x1_A", "sites"]);
        at_the_rule(&model, &name, &base, &(&model.width - &a.x1), "strap_x1_A", margin);
        let right = constraint(&model, "metal1_edge_", &["pad_x_0", "sites"]);
        at_the_rule(&model, &right, &base, &(&model.width - &pad.x1), "pad_x_0", margin);
        at_the_rule(&model, &right.replace("_right", "_left"), &base, &pad.x0, "pad_x_0", margin);
    }

    #[test]
    fn pieces_cover_their_contacts_and_reach_their_straps() {
        let (model, _, rules) = nand4_model();
        let m1_c1 = rules.grid_units("M1_c1").unwrap();
        let base = lowest(&model);

        // M1_c1 above the poly contact of A
        let contact = pad_contact(&model, "A");
        let pad = piece(&model, "A", &contact.x0);
        let (low, high) = (variable(&pad.y0), variable(&pad.y1));
        let name = constraint(&model, "piece_high_", &[&high, "pad_y_0"]);
        at_the_rule(&model, &name, &base, &(&pad.y1 - &contact.y1), &high, m1_c1);

        // M1_c1 below and above the NMOS stack of Y in column 0, and below its PMOS stack in column 1
        let nmos = stack(&model, "cont_count_n_0_0");
        let wire = piece(&model, "Y", &nmos.x0);
        let name = constraint(&model, "piece_low_", &[&variable(&wire.y0), "cont_y_n_0_0"]);
        at_the_rule(&model, &name, &base, &(&nmos.y0 - &wire.y0), &variable(&wire.y0), m1_c1);
        let name = constraint(&model, "piece_high_", &[&variable(&wire.y1), "cont_y_n_0_0"]);
        at_the_rule(&model, &name, &base, &(&wire.y1 - &nmos.y1), &variable(&wire.y1), m1_c1);
        let pmos = stack(&model, "cont_count_p_0_1");
        let wire = piece(&model, "Y", &pmos.x0);
        let name = constraint(&model, "piece_low_", &[&variable(&wire.y0), "cont_y_p_0_1"]);
        at_the_rule(&model, &name, &base, &(&pmos.y0 - &wire.y0), &variable(&wire.y0), m1_c1);

        // The piece reaches both long edges of its strap; one grid unit short is open Metal1
        let strap = strap(&model, "A");
        let name = constraint(&model, "piece_strap_low_", &[&low]);
        at_the_rule(&model, &name, &base, &(&strap.y0 - &pad.y0), &low, 0);
        let name = constraint(&model, "piece_strap_high_", &[&high]);
        at_the_rule(&model, &name, &base, &(&pad.y1 - &strap.y1), &high, 0);

        // The strap spans the contact under the piece at both ends
        let name = constraint(&model, "strap_covers_", &["strap_x0_A", "pad_x_0"]);
        at_the_rule(&model, &name, &base, &(&contact.x0 - &strap.x0), "strap_x0_A", 0);
        let name = constraint(&model, "strap_covers_", &["strap_x1_A", "pad_x_0"]);
        at_the_rule(&model, &name, &base, &(&strap.x1 - &contact.x1), "strap_x1_A", 0);
    }

    #[test]
    fn landing_fits_inside_the_strap_at_both_ends() {
        let (model, template, rules) = nand4_model();
        let landing = rules.grid_units("V1_a").unwrap() / 2 + rules.grid_units("V1_c1").unwrap();
        let mut values = lowest(&model);
        for pin in ["A", "Y"] {
            values.insert(format!("track_{pin}"), 2);
            let strap = strap(&model, pin);
            let centre = Lin::var(&format!("track_{pin}")).scaled(pitch(&template, &rules));
            let (left, right) = (format!("strap_x0_{pin}"), format!("strap_x1_{pin}"));
            at_the_rule(&model, &format!("landing_{pin}_left"), &values, &(&centre - &strap.x0), &left, landing);
            at_the_rule(&model, &format!("landing_{pin}_right"), &values, &(&strap.x1 - &centre), &right, landing);
        }
    }

    #[test]
    fn pin_tracks_are_distinct() {
        let (model, _, _) = nand4_model();
        let pins = ["A", "B", "C", "D", "Y"];
        let mut values = lowest(&model);
        for (index, pin) in pins.iter().enumerate() {
            values.insert(format!("track_{pin}"), index as i64 + 1);
        }
        assert!(holds(&model, "tracks_distinct", &values), "tracks 1 to 5");
        for (index, first) in pins.iter().enumerate() {
            for second in &pins[index + 1..] {
                let mut shared = values.clone();
                shared.insert(format!("track_{second}"), values[&format!("track_{first}")]);
                assert!(!holds(&model, "tracks_distinct", &shared), "{first} and {second} on one track");
            }
        }
    }

    /// Every Metal1 piece from M1_c1 under its contact to M1_c1 over it, the least that the rules allow
    /// The metal1_wide_ constraint of a rail and a strap, with the strap's distance from the rail and its run
    fn wide_case(model: &Model, rail: &str, net: &str, strap: &Rect, gap: i64, run: i64) -> bool {
        let (x0, x1, y) = (variable(&strap.x0), variable(&strap.x1), variable(&strap.y0));
        let name = constraint(model, &format!("metal1_wide_{rail}_"), &[&x0, &x1, &y]);
        assert!(name.contains(net), "{name} is not about {net}");
        let mut values = lowest(model);
        values.insert("sites".into(), 6);
        values.insert(x0, 100);
        values.insert(x1, 100 + run);
        set_gap(&mut values, &from_rail(rail, strap), &y, gap);
        holds(model, &name, &values)
    }

    #[test]
    fn strap_keeps_m1_e_beside_both_rails() {
        // The gate whose internal strap ran 1.18 um beside the VSS rail at 0.19 um, at 0.42/0.42 um
        let (template, rules) = kit();
        let topology = crate::front::topology("Y=~((A|B)&C);").unwrap();
        let model = build("oai", &topology, 0.42, 0.42, 6, &template, &rules).unwrap();
        let rule = |key: &str| rules.grid_units(key).unwrap();
        let (space, run) = (rule("M1_e"), rule("M1_e_cr"));
        let near = rule("M1_b") + 2;
        for rail in ["VSS", "VDD"] {
            for net in ["nj1"] {
                let strap = strap(&model, net).clone();
                assert!(!wide_case(&model, rail, net, &strap, space - 1, run + 1), "{rail} {net}: just under M1_e over a long run");
                assert!(wide_case(&model, rail, net, &strap, space, run + 1), "{rail} {net}: M1_e over a long run");
                assert!(wide_case(&model, rail, net, &strap, near, run), "{rail} {net}: a run of M1_e_cr exactly");
                assert!(wide_case(&model, rail, net, &strap, near, run - 1), "{rail} {net}: a run just under M1_e_cr");
                assert!(!wide_case(&model, rail, net, &strap, near, run + 1), "{rail} {net}: close over a long run");
            }
        }
    }

    /// Distance from a rail's inner edge to the near edge of a strap
    fn from_rail(rail: &str, strap: &Rect) -> Lin {
        let (template, rules) = kit();
        let height = grid(template.site.height, rules.grid, "site.height").unwrap();
        let rail_half = grid(template.rails.width / 2.0, rules.grid, "rails.width / 2").unwrap();
        if rail == "VSS" {
            &strap.y0 - &Lin::constant(rail_half)
        } else {
            &Lin::constant(height - rail_half) - &strap.y1
        }
    }

    #[test]
    fn second_strap_keeps_m1_e_beside_both_rails() {
        let model = leaf_model(&[]);
        let (_, rules) = kit();
        let rule = |key: &str| rules.grid_units(key).unwrap();
        let strap = shape(&model, "Metal1", Some("SB"), |s| s.rect.x0 == Lin::var("strap1_x0_SB")).clone();
        for rail in ["VSS", "VDD"] {
            let name = constraint(&model, &format!("metal1_wide_{rail}_"), &["strap1_x0_SB", "strap1_y_SB"]);
            let mut values = with_jumper(&model, "SB", 3);
            values.insert("strap1_x0_SB".into(), 100);
            values.insert("strap1_x1_SB".into(), 100 + rule("M1_e_cr") + 1);
            let distance = from_rail(rail, &strap);
            at_the_rule(&model, &name, &values, &distance, "strap1_y_SB", rule("M1_e"));
            values.insert("jumper_SB".into(), 0);
            set_gap(&mut values, &distance, "strap1_y_SB", rule("M1_b"));
            assert!(holds(&model, &name, &values), "{rail}: no jumper, no second strap");
        }
    }

    /// The Metal1 piece over a diffusion contact stack
    fn piece_over<'a>(model: &'a Model, net: &str, count: &str) -> &'a Rect {
        let x0 = stack(model, count).x0.clone();
        shape(model, "Metal1", Some(net), |s| s.rect.x0 == x0)
    }

    #[test]
    fn pieces_on_one_strap_leave_no_notch() {
        // The PMOS pieces of Y over columns 1 and 3 both hang on Y's strap
        let (model, _, rules) = nand4_model();
        let m1_b = rules.grid_units("M1_b").unwrap();
        let left = piece_over(&model, "Y", "cont_count_p_0_1").clone();
        let right = piece_over(&model, "Y", "cont_count_p_0_3").clone();
        let strap = strap(&model, "Y").clone();
        let reads = [variable(&left.y1), variable(&right.y1), "column_x_0_1".to_string(), "column_x_0_3".to_string()];
        let reads: Vec<&str> = reads.iter().map(|s| s.as_str()).collect();
        let above = constraint(&model, "metal1_notch_Y_above_", &[&reads[..], &["row_Y"]].concat());

        // Both stand out above the strap, which sits on track 4
        let mut values = lowest(&model);
        values.insert("row_Y".into(), 4);
        let top = strap.y1.eval(&values).unwrap();
        values.insert(variable(&left.y1), top + 20);
        values.insert(variable(&right.y1), top + 60);
        values.insert("column_x_0_1".into(), 200);
        let gap = &right.x0 - &left.x1;
        at_the_rule(&model, &above, &values, &gap, "column_x_0_3", m1_b);

        // The same pair the other way round, the first column to the right of the second
        let mut swapped = values.clone();
        swapped.insert("column_x_0_3".into(), 200);
        let gap = &left.x0 - &right.x1;
        at_the_rule(&model, &above, &swapped, &gap, "column_x_0_1", m1_b);

        // Joined shapes leave no notch, touching or overlapping
        for overlap in [0, 10, 32] {
            let mut joined = values.clone();
            set_gap(&mut joined, &(&right.x0 - &left.x1), "column_x_0_3", -overlap);
            assert!(holds(&model, &above, &joined), "joined, {overlap} grid units of overlap");
        }

        // Close, but one of them ends at the strap's edge
        let mut flush = values.clone();
        set_gap(&mut flush, &(&right.x0 - &left.x1), "column_x_0_3", m1_b - 1);
        flush.insert(variable(&right.y1), top);
        assert!(holds(&model, &above, &flush), "the right piece ends at the strap's top");
        flush.insert(variable(&right.y1), top + 1);
        assert!(!holds(&model, &above, &flush), "the right piece one grid unit past the strap's top");
    }

    #[test]
    fn landing_and_piece_on_an_internal_strap_leave_no_notch() {
        // A jumper's landing on SB's own strap stands out of it above and below, as a poly contact's piece can
        let model = leaf_model(&[]);
        let (_, rules) = kit();
        let m1_b = rules.grid_units("M1_b").unwrap();
        let half_cont = rules.grid_units("Cnt_a").unwrap() / 2;
        let landing = shape(&model, "Metal1", Some("SB"), |s| {
            s.when.as_deref() == Some("jumper_SB") && s.rect.y0.terms.contains_key("strap_y_SB")
        })
        .clone();
        let pad = shape(&model, "Cont", Some("SB"), |s| s.role == Role::Plain).clone();
        let pad_x = variable(&pad.x0);
        let pad_y = variable(&pad.y0);
        let piece = model.shapes.iter().find(|s| s.layer == "Metal1" && s.rect.x0 == pad.x0).unwrap();
        let (low, high) = (variable(&piece.rect.y0), variable(&piece.rect.y1));

        let strap = strap(&model, "SB").clone();
        let mut values = with_jumper(&model, "SB", 3);
        values.insert("strap_y_SB".into(), 300);
        if let Some(guard) = &piece.when {
            values.insert(guard.clone(), 1);
        }
        values.insert(pad_y, 300 - half_cont);
        let (bottom, top) = (strap.y0.eval(&values).unwrap(), strap.y1.eval(&values).unwrap());

        // The piece stands out on one side only, and only that side's constraint sees a notch
        for (side, other, y0, y1) in [("above", "below", bottom, top + 26), ("below", "above", bottom - 26, top)] {
            values.insert(low.clone(), y0);
            values.insert(high.clone(), y1);
            let name = constraint(&model, &format!("metal1_notch_SB_{side}_"), &["jumper_track_SB", &pad_x]);
            at_the_rule(&model, &name, &values, &(&piece.rect.x0 - &landing.x1), &pad_x, m1_b);
            at_the_rule(&model, &name, &values, &(&landing.x0 - &piece.rect.x1), &pad_x, m1_b);
            let name = constraint(&model, &format!("metal1_notch_SB_{other}_"), &["jumper_track_SB", &pad_x]);
            let mut close = values.clone();
            set_gap(&mut close, &(&piece.rect.x0 - &landing.x1), &pad_x, m1_b - 1);
            assert!(holds(&model, &name, &close), "{other}: the piece ends at the strap's edge");
        }
    }

    fn cover_contacts(model: &Model, values: &mut Values, m1_c1: i64) {
        for wire in model.shapes.iter().filter(|s| s.rect.y0.terms.keys().any(|v| v.starts_with("piece_y0_"))) {
            let contact = shape(model, "Cont", wire.net.as_deref(), |s| s.rect.x0 == wire.rect.x0);
            let [_, y0, _, y1] = contact.eval(values).unwrap();
            values.insert(variable(&wire.rect.y0), y0 - m1_c1);
            values.insert(variable(&wire.rect.y1), y1 + m1_c1);
        }
    }

    #[test]
    fn wire_length_leaves_out_the_metal1_over_contacts() {
        let (model, _, rules) = nand4_model();
        let m1_c1 = rules.grid_units("M1_c1").unwrap();
        assert_eq!(model.objectives[2].0, "wire length");
        let objectives = objective_values(&model);

        // Straps of 100 to 140 grid units, and pieces that only cover their contacts
        let mut values = lowest(&model);
        for (net, length) in [("A", 100), ("B", 110), ("C", 120), ("D", 130), ("Y", 140)] {
            values.insert(format!("strap_x1_{net}"), length);
        }
        cover_contacts(&model, &mut values, m1_c1);
        assert_eq!(objectives(&values)[2], 600, "the straps are all the wire");

        // A taller NMOS stack under Y costs no wire, so more contacts are never traded for wire
        let mut taller = values.clone();
        taller.insert("cont_count_n_0_0".into(), highest(&model, "cont_count_n_0_0"));
        cover_contacts(&model, &mut taller, m1_c1);
        let (short, tall) = (objectives(&values), objectives(&taller));
        assert!(tall[3] < short[3]);
        assert_eq!(tall[2], short[2], "wire length of a taller stack");

        // Metal1 past the contact cover is wire
        let wire = piece(&model, "Y", &stack(&model, "cont_count_n_0_0").x0);
        *taller.get_mut(&variable(&wire.y1)).unwrap() += 84;
        assert_eq!(objectives(&taller)[2], 684);
    }

    // Room for the poly of split columns

    const TRISTATE: &str = include_str!("../../tests/cases/schematics/tristate.cdl");
    const LATCH: &str = include_str!("../../tests/cases/schematics/latch.cdl");
    const PASS_INVERTER: &str = include_str!("../../tests/cases/schematics/pass_inv.cdl");

    fn fewest_orders(text: &str) -> Vec<Topology> {
        let (template, _) = kit();
        let drawn = crate::schematic::parse(text, &template).unwrap();
        crate::schematic::topologies(&drawn, 100).unwrap().0
    }

    fn room(topology: &Topology, nmos: f64, pmos: f64) -> Option<String> {
        let (template, rules) = kit();
        pad_room("case", topology, nmos, pmos, &template, &rules).unwrap()
    }

    fn mirror(topology: &Topology) -> Topology {
        let runs = topology
            .runs
            .iter()
            .rev()
            .map(|run| RunSpec {
                gates: run.gates.iter().rev().cloned().collect(),
                gate_nets: run.gate_nets.iter().rev().cloned().collect(),
                columns: run.columns.iter().rev().cloned().collect(),
            })
            .collect();
        Topology { runs, ..topology.clone() }
    }

    #[test]
    fn split_column_without_room_for_two_pads_is_refused() {
        // Two pads stacked on the E/EB column: 2 x (Cnt_e + Cnt_a / 2) + 2 x (Cnt_a / 2 + Cnt_d) + Gat_b
        // = 0.92 um between the NMOS top and the PMOS bottom
        let order = &fewest_orders(TRISTATE)[0];
        assert_eq!(order.runs[0].gates, ["A", "E/EB"]);
        assert_eq!(
            room(order, 0.74, 1.12).as_deref(),
            Some(
                "split column E/EB (run 1, gate 2) has no room for the poly between the rows: the stubs, pads and bridges \
                 need 0.920 um, the rows leave 0.780 um, 0.140 um short"
            )
        );

        // just tall enough, then one grid step short from either row
        assert_eq!(room(order, 0.74, 0.98), None);
        for (nmos, pmos) in [(0.74, 0.985), (0.745, 0.98)] {
            let refused = room(order, nmos, pmos).unwrap();
            assert!(refused.ends_with("need 0.920 um, the rows leave 0.915 um, 0.005 um short"), "{refused}");
        }
        for order in fewest_orders(TRISTATE) {
            assert!(room(&order, 0.74, 1.12).is_some(), "{:?}", order.runs[0].gates);
        }
    }

    #[test]
    fn bridge_to_a_neighbour_leaves_one_pad_on_either_side() {
        // The S half of S/SB bridges to the inverter's whole S gate, so only SB needs a pad in the
        // column: Gat_d + Gat_a + Gat_b + pad + Cnt_e + Cnt_a / 2 = 0.75 um
        let beside = |topology: &Topology| {
            let gates: Vec<&String> = topology.runs.iter().flat_map(|run| run.gates.iter()).collect();
            gates.windows(2).position(|pair| {
                (pair[0] == "S/SB" && pair[1] == "S") || (pair[0] == "S" && pair[1] == "S/SB")
            })
        };
        let order = fewest_orders(PASS_INVERTER).into_iter().find(|topology| beside(topology).is_some()).unwrap();
        let flipped = mirror(&order);
        let gates = |topology: &Topology| -> Vec<String> { topology.runs.iter().flat_map(|run| run.gates.clone()).collect() };
        assert_ne!(gates(&order), gates(&flipped));
        for topology in [&order, &flipped] {
            assert_eq!(room(topology, 0.74, 1.12), None, "{:?}", gates(topology));
            assert_eq!(room(topology, 0.74, 1.15), None, "{:?}", gates(topology));
            let refused = room(topology, 0.74, 1.155).unwrap();
            assert!(refused.starts_with("split column S/SB"), "{refused}");
            assert!(refused.ends_with("need 0.750 um, the rows leave 0.745 um, 0.005 um short"), "{refused}");
        }
    }

    #[test]
    fn latch_of_one_run_has_no_room_at_full_width() {
        // The crossing bridges of WL and WLB can't both be drawn, so one column keeps two pads
        let orders = fewest_orders(LATCH);
        assert!(orders.iter().all(|order| order.runs.len() == 1));
        for order in &orders {
            let refused = room(order, 0.74, 1.12).unwrap();
            assert!(refused.ends_with("need 0.920 um, the rows leave 0.780 um, 0.140 um short"), "{refused}");
            assert_eq!(room(order, 0.60, 0.84), None);
        }
    }

    #[test]
    fn room_is_judged_up_to_ten_bridges() {
        // A run of transmission gates, S/SB and SB/S in turn: each pair of neighbours has two
        // crossing bridges, so 6 columns give 10 and 7 give 12
        let chain = |count: usize| {
            let gate_nets: Vec<(String, String)> = (0..count)
                .map(|i| if i % 2 == 0 { ("S".into(), "SB".into()) } else { ("SB".into(), "S".into()) })
                .collect();
            let gates = gate_nets.iter().map(|(n, p)| format!("{n}/{p}")).collect();
            let columns = (0..=count)
                .map(|i| Column { net_n: format!("n{i}"), net_p: format!("n{i}"), contact_n: true, contact_p: true })
                .collect();
            Topology { runs: vec![RunSpec { gates, gate_nets, columns }], inputs: vec!["S".into(), "SB".into()], outputs: vec![] }
        };
        let refused = room(&chain(6), 0.74, 1.12).unwrap();
        assert!(refused.ends_with("need 0.920 um, the rows leave 0.780 um, 0.140 um short"), "{refused}");
        assert_eq!(room(&chain(7), 0.74, 1.12), None);
    }

    #[test]
    fn orders_without_split_columns_always_have_room() {
        let (template, rules) = kit();
        let nand4 = crate::front::topology("Y=~(A&B&C&D);").unwrap();
        assert_eq!(pad_room("nand4", &nand4, 1.20, 1.30, &template, &rules).unwrap(), None);
        assert!(pad_room("nand4", &nand4, 1.40, 1.40, &template, &rules).unwrap_err().contains("overlap"));
    }

    // Limits that only a solved slice, another rule value or another input shows

    fn leaf_model_with(rules: &Rules) -> Model {
        let (template, _) = kit();
        let (topologies, nmos, pmos) = leaf_orders(1);
        build_with("urf_tgmux2_1", &topologies[0], nmos, pmos, 7, &[], &template, rules).unwrap()
    }

    #[test]
    fn edge_margins_round_half_of_an_odd_space_up() {
        // Act_b at 0.225 um makes its half, 23 grid units, the larger Activ margin
        let (template, _) = kit();
        let nand4_with = |key: &str, value: f64| {
            let rules = rules_with(key, value);
            let margin = half_space(rules.grid_units(key).unwrap());
            (build("urf_nand4_1", &nand4(), 0.74, 1.12, 6, &template, &rules).unwrap(), margin)
        };
        let (model, margin) = nand4_with("Act_b", 0.225);
        at_the_rule(&model, "act_edge_0_left", &lowest(&model), &activ(&model, 0).x0, "column_x_0_0", margin);
        let (model, margin) = nand4_with("Gat_b", 0.185);
        at_the_rule(&model, "poly_edge_0_left", &lowest(&model), &poly(&model, "A", false).x0, "gate_x_0_0", margin);
        let (model, margin) = nand4_with("M1_b", 0.185);
        let name = constraint(&model, "metal1_edge_", &["strap_x0_A"]);
        at_the_rule(&model, &name, &lowest(&model), &strap(&model, "A").x0, "strap_x0_A", margin);

        // The jumper's Metal2 from the bottom edge, at the kit's even Mn_b and at an odd one
        for value in [0.21, 0.215] {
            let rules = rules_with("Mn_b", value);
            let model = leaf_model_with(&rules);
            let metal2 = shape(&model, "Metal2", Some("SB"), |_| true);
            let margin = half_space(rules.grid_units("Mn_b").unwrap());
            at_the_rule(&model, "range_jumper_y0_SB", &with_jumper(&model, "SB", 3), &metal2.y0, "jumper_y0_SB", margin);
        }
    }

    #[test]
    fn run_ending_on_a_half_contacted_column_stops_the_build() {
        let (template, rules) = kit();
        let inverter = |contact_p: bool| Topology {
            runs: vec![RunSpec {
                gates: vec!["A".into()],
                gate_nets: vec![("A".into(), "A".into())],
                columns: vec![
                    Column { net_n: "VSS".into(), net_p: "VDD".into(), contact_n: true, contact_p: true },
                    Column { net_n: "Y".into(), net_p: "Y".into(), contact_n: true, contact_p },
                ],
            }],
            inputs: vec!["A".into()],
            outputs: vec!["Y".into()],
        };
        assert!(build("inverter", &inverter(true), 0.74, 1.12, 4, &template, &rules).is_ok());
        let error = build("inverter", &inverter(false), 0.74, 1.12, 4, &template, &rules).unwrap_err();
        assert!(error.contains("ends on an uncontacted column"), "{error}");
    }

    #[test]
    fn bridge_from_a_pmos_half_keeps_gat_d_under_the_pmos_row() {
        // The S half of SB/S is on the PMOS side here, so its bridge to the whole S gate sits on top of
        // the stack: SB's pad, Gat_b, then the bridge and Gat_d, 0.75 um in all
        let column = |net: &str| Column { net_n: net.into(), net_p: net.into(), contact_n: true, contact_p: true };
        let order = Topology {
            runs: vec![RunSpec {
                gates: vec!["SB/S".into(), "S".into()],
                gate_nets: vec![("SB".into(), "S".into()), ("S".into(), "S".into())],
                columns: vec![column("A"), column("Y"), column("VSS")],
            }],
            inputs: vec!["A".into(), "S".into(), "SB".into()],
            outputs: vec!["Y".into()],
        };
        assert_eq!(room(&order, 0.74, 1.15), None);
        let refused = room(&order, 0.74, 1.155).unwrap();
        assert!(refused.ends_with("need 0.750 um, the rows leave 0.745 um, 0.005 um short"), "{refused}");
    }

    #[test]
    fn left_out_pad_rests_where_both_row_rules_hold() {
        // Cnt_e or Gat_d one grid unit over the kit's value decides the lowest pad alone
        for (key, value) in [("Cnt_e", 0.145), ("Gat_d", 0.075)] {
            let model = leaf_model_with(&rules_with(key, value));
            let mut values = lowest(&model);
            assert_eq!(values["pad_on_2"], 0);
            let legal = |values: &Values| ["pad_cont_nmos_2", "pad_activ_nmos_2"].iter().all(|name| holds(&model, name, values));
            while !legal(&values) {
                *values.get_mut("pad_y_2").unwrap() += 1;
            }
            assert!(holds(&model, "pad_y_2_idle", &values), "{key}: the pad at its lowest legal height");
            *values.get_mut("pad_y_2").unwrap() += 1;
            assert!(!holds(&model, "pad_y_2_idle", &values), "{key}: one grid unit higher");
        }
    }

    #[test]
    fn jumper_metal2_passes_its_vias_by_the_endcap_rule() {
        let model = leaf_model(&[]);
        let (_, rules) = kit();
        let endcap = rules.grid_units("Vn_c1").unwrap();
        let values = with_jumper(&model, "SB", 3);
        let metal2 = shape(&model, "Metal2", Some("SB"), |_| true);
        let via = |centre: &str| shape(&model, "Via1", Some("SB"), |s| s.rect.y0.terms.contains_key(centre));
        let below = &via("strap_y_SB").y0 - &metal2.y0;
        at_the_rule(&model, "jumper_SB_end_low_0", &values, &below, "jumper_y0_SB", endcap);
        let above = &metal2.y1 - &via("strap1_y_SB").y1;
        at_the_rule(&model, "jumper_SB_end_high_1", &values, &above, "jumper_y1_SB", endcap);
    }

    #[test]
    fn two_pins_never_share_a_track() {
        let (template, rules) = kit();
        let topology = crate::front::topology("Y=~A;").unwrap();
        let model = build("inverter", &topology, 0.74, 1.12, 4, &template, &rules).unwrap();
        let mut values = lowest(&model);
        values.insert("track_A".into(), 2);
        values.insert("track_Y".into(), 3);
        assert!(holds(&model, "tracks_distinct", &values));
        values.insert("track_Y".into(), 2);
        assert!(!holds(&model, "tracks_distinct", &values));
    }

    #[test]
    fn piece_on_the_second_strap_counts_past_a_landing_height() {
        // SB's own strap is M1_a thick and its second strap a Via1 landing tall
        let model = leaf_model(&[]);
        let (_, rules) = kit();
        let cont = rules.grid_units("Cnt_a").unwrap();
        let tall = rules.grid_units("V1_a").unwrap() + 2 * rules.grid_units("V1_c").unwrap();
        let piece = pieces_of(&model, "SB").remove(0);
        let mut values = with_jumper(&model, "SB", 3);
        values.insert(format!("far_{piece}"), 1);
        values.insert(format!("piece_y0_{piece}"), 100);
        values.insert(format!("piece_y1_{piece}"), 300);
        let share = cont * (200 - tall);
        for (area, legal) in [(share, true), (share + 1, false)] {
            values.insert("area1_SB_0".into(), area);
            assert_eq!(holds(&model, "area1_SB_0_share", &values), legal, "{area} square grid units");
        }
    }

    #[test]
    fn pad_piece_adds_area_only_to_the_strap_it_hangs_on() {
        let model = leaf_model(&[]);
        let piece = pieces_of(&model, "S").remove(0);
        let bottom = Lin::var(&format!("piece_y0_{piece}"));
        let guard = model.shapes.iter().find(|s| s.rect.y0 == bottom).unwrap().when.clone().unwrap();
        let far = format!("far_{piece}");
        let nothing = |name: &str, area: &str, switches: [(&str, i64); 2]| {
            let mut values = with_jumper(&model, "S", 3);
            for (switch, value) in switches {
                values.insert(switch.into(), value);
            }
            values.insert(area.into(), 0);
            assert!(holds(&model, name, &values), "{name} with no area");
            values.insert(area.into(), 1);
            assert!(!holds(&model, name, &values), "{name} with one square grid unit");
        };
        nothing("area_S_0_no_pad", "area_S_0", [(guard.as_str(), 0), (far.as_str(), 0)]);
        nothing("area_S_0_far", "area_S_0", [(guard.as_str(), 1), (far.as_str(), 1)]);
        nothing("area1_S_0_near", "area1_S_0", [(guard.as_str(), 1), (far.as_str(), 0)]);
    }

    #[test]
    fn rails_exactly_m1_e_w_wide_are_wide_lines() {
        let (template, _) = kit();
        let topology = crate::front::topology("Y=~((A|B)&C);").unwrap();
        let wide = |width: f64| {
            let model = build("oai", &topology, 0.42, 0.42, 6, &template, &rules_with("M1_e_w", width)).unwrap();
            model.asserts.iter().any(|(name, _)| name.starts_with("metal1_wide_"))
        };
        assert!(wide(template.rails.width));
        assert!(!wide(template.rails.width + 0.005));
    }
}
