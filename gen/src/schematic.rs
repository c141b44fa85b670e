// Hand-written CDL schematics of pass-gate and storage slices, and their gate columns and orders.

use std::collections::HashMap;

use crate::expr::{self, Device, ExprError, Kind, Layout, Network, Run, VDD, VSS};
use crate::model::{Column, RunSpec, Topology};
use crate::template::Template;

/// Bound on the device pairings tried for one schematic, by count.
pub const MAX_PAIRINGS: usize = 1000;

/// Lengths closer than this (um) are the same length.
const SAME_LENGTH: f64 = 1e-6;

#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum Direction {
    Input,
    Output,
    Both,
}

#[derive(Debug, Clone, PartialEq)]
pub struct Port {
    pub name: String,
    pub direction: Direction,
}

#[derive(Debug, Clone, PartialEq)]
pub struct Transistor {
    pub name: String,
    pub kind: Kind,
    pub drain: String,
    pub gate: String,
    pub source: String,
    pub bulk: String,
    pub model: String,
    /// w and l in um
    pub width: f64,
    pub length: f64,
    pub fingers: u32,
    pub multiplier: u32,
    /// First line of the device in the netlist
    pub line: usize,
}

#[derive(Debug, Clone, PartialEq)]
pub struct Schematic {
    pub name: String,
    pub ports: Vec<Port>,
    pub devices: Vec<Transistor>,
}

impl Schematic {
    fn is_port(&self, net: &str) -> bool {
        self.ports.iter().any(|port| port.name == net)
    }

    fn ports_of(&self, direction: Direction) -> Vec<String> {
        self.ports.iter().filter(|port| port.direction == direction).map(|port| port.name.clone()).collect()
    }
}

impl Transistor {
    fn label(&self) -> String {
        format!("device {} (line {})", self.name, self.line)
    }

    fn nets(&self) -> [&String; 3] {
        [&self.drain, &self.gate, &self.source]
    }
}

// Reader

struct Line {
    number: usize,
    text: String,
}

/// Lines with their `+` continuations joined; plain comments and blank lines are dropped.
fn joined_lines(text: &str) -> Result<Vec<Line>, String> {
    let mut lines: Vec<Line> = Vec::new();
    for (index, raw) in text.lines().enumerate() {
        let number = index + 1;
        let trimmed = raw.trim();
        if trimmed.is_empty() || (trimmed.starts_with('*') && !is_pininfo(trimmed)) {
            continue;
        }
        if let Some(rest) = trimmed.strip_prefix('+') {
            let last = lines.last_mut().ok_or_else(|| format!("line {number}: `+` continues no line"))?;
            last.text.push(' ');
            last.text.push_str(rest);
            continue;
        }
        lines.push(Line { number, text: trimmed.to_string() });
    }
    Ok(lines)
}

fn is_pininfo(text: &str) -> bool {
    text.split_whitespace().next().is_some_and(|head| head.eq_ignore_ascii_case("*.pininfo"))
}

/// A length in um, from `0.74u` (um) or `7.4e-7` (m).
fn length(text: &str) -> Option<f64> {
    let (digits, scale) = match text.strip_suffix(['u', 'U']) {
        Some(digits) => (digits, 1.0),
        None => (text, 1e6),
    };
    let value = digits.parse::<f64>().ok()? * scale;
    (value.is_finite() && value > 0.0).then_some(value)
}

/// One spelling per net: netlists compare names without case, so `y` and `Y` would be one net.
#[derive(Default)]
struct Spellings {
    first: HashMap<String, (String, usize)>,
}

impl Spellings {
    fn check(&mut self, net: &str, line: usize) -> Result<(), String> {
        match self.first.get(&net.to_ascii_lowercase()) {
            Some((spelling, first_line)) if spelling != net => Err(format!(
                "line {line}: net `{net}` is spelt `{spelling}` on line {first_line}; names compare without case, so write each net one way"
            )),
            Some(_) => Ok(()),
            None => {
                self.first.insert(net.to_ascii_lowercase(), (net.to_string(), line));
                Ok(())
            }
        }
    }
}

fn device(line: &Line, fields: &[&str], template: &Template) -> Result<Transistor, String> {
    let number = line.number;
    let name = fields[0];
    if fields.len() < 6 || fields[1..6].iter().any(|field| field.contains('=')) {
        return Err(format!("line {number}: device {name} needs drain, gate, source, bulk and model before its parameters"));
    }
    let model = fields[5];
    let kind = if model.eq_ignore_ascii_case(&template.devices.nmos) {
        Kind::N
    } else if model.eq_ignore_ascii_case(&template.devices.pmos) {
        Kind::P
    } else {
        return Err(format!(
            "line {number}: device {name} has the unknown model `{model}`; the template knows {} and {}",
            template.devices.nmos, template.devices.pmos
        ));
    };

    let mut values: HashMap<String, &str> = HashMap::new();
    for field in &fields[6..] {
        let (key, value) = field
            .split_once('=')
            .ok_or_else(|| format!("line {number}: device {name}: `{field}` is not a key=value parameter"))?;
        let key = key.to_ascii_lowercase();
        if !["w", "l", "ng", "m"].contains(&key.as_str()) {
            return Err(format!("line {number}: device {name}: unknown parameter `{field}`; w, l, ng and m are read"));
        }
        if values.insert(key, value).is_some() {
            return Err(format!("line {number}: device {name}: parameter `{field}` is given twice"));
        }
    }
    let size = |key: &str| -> Result<f64, String> {
        let text = values.get(key).ok_or_else(|| format!("line {number}: device {name} has no {key}"))?;
        length(text).ok_or_else(|| format!("line {number}: device {name}: {key}={text} is not a positive length"))
    };
    let count = |key: &str| -> Result<u32, String> {
        match values.get(key) {
            None => Ok(1),
            Some(text) => text
                .parse::<u32>()
                .ok()
                .filter(|value| *value > 0)
                .ok_or_else(|| format!("line {number}: device {name}: {key}={text} is not a positive whole number")),
        }
    };
    Ok(Transistor {
        name: name.to_string(),
        kind,
        drain: fields[1].to_string(),
        gate: fields[2].to_string(),
        source: fields[3].to_string(),
        bulk: fields[4].to_string(),
        model: model.to_string(),
        width: size("w")?,
        length: size("l")?,
        fingers: count("ng")?,
        multiplier: count("m")?,
        line: number,
    })
}

fn direction(entry: &str, number: usize) -> Result<(&str, Direction), String> {
    let garbled = || format!("line {number}: *.PININFO entry `{entry}` is not NAME:I, NAME:O or NAME:B");
    let (name, letter) = entry.rsplit_once(':').ok_or_else(garbled)?;
    let direction = match letter.to_ascii_uppercase().as_str() {
        "I" => Direction::Input,
        "O" => Direction::Output,
        "B" => Direction::Both,
        _ => return Err(garbled()),
    };
    if name.is_empty() {
        return Err(garbled());
    }
    Ok((name, direction))
}

/// Read one `.SUBCKT` ... `.ENDS` block of CDL. Device models are the template's NMOS and PMOS.
pub fn parse(text: &str, template: &Template) -> Result<Schematic, String> {
    let mut name: Option<String> = None;
    let mut ports: Vec<(String, usize)> = Vec::new();
    let mut directions: Vec<(String, Direction, usize)> = Vec::new();
    let mut devices: Vec<Transistor> = Vec::new();
    let mut spellings = Spellings::default();
    let mut ended = false;

    for line in joined_lines(text)? {
        let number = line.number;
        let fields: Vec<&str> = line.text.split_whitespace().collect();
        let keyword = fields[0].to_ascii_lowercase();
        if ended {
            return Err(format!("line {number}: `{}` follows .ENDS; one subcircuit is read", line.text));
        }

        if keyword == ".subckt" {
            let subckt = fields.get(1).ok_or_else(|| format!("line {number}: .SUBCKT has no name"))?;
            if let Some(first) = &name {
                return Err(format!("line {number}: .SUBCKT {subckt} follows .SUBCKT {first}; one subcircuit is read"));
            }
            for port in &fields[2..] {
                spellings.check(port, number)?;
                if ports.iter().any(|(known, _)| known == port) {
                    return Err(format!("line {number}: port {port} is listed twice"));
                }
                ports.push((port.to_string(), number));
            }
            name = Some(subckt.to_string());
            continue;
        }
        let Some(subckt) = &name else {
            return Err(format!("line {number}: `{}` comes before .SUBCKT", line.text));
        };

        if keyword == "*.pininfo" {
            for entry in &fields[1..] {
                let (net, direction) = direction(entry, number)?;
                spellings.check(net, number)?;
                if directions.iter().any(|(known, _, _)| known == net) {
                    return Err(format!("line {number}: *.PININFO gives port {net} twice"));
                }
                directions.push((net.to_string(), direction, number));
            }
        } else if keyword == ".ends" {
            if fields.len() > 2 || fields.get(1).is_some_and(|ends| !ends.eq_ignore_ascii_case(subckt)) {
                return Err(format!("line {number}: `{}` does not close .SUBCKT {subckt}", line.text));
            }
            ended = true;
        } else if keyword.starts_with('m') {
            let transistor = device(&line, &fields, template)?;
            if let Some(first) = devices.iter().find(|other| other.name.eq_ignore_ascii_case(&transistor.name)) {
                return Err(format!(
                    "line {number}: device {} is named like device {} on line {}",
                    transistor.name, first.name, first.line
                ));
            }
            for net in transistor.nets().into_iter().chain([&transistor.bulk]) {
                spellings.check(net, number)?;
            }
            devices.push(transistor);
        } else {
            return Err(format!(
                "line {number}: cannot read `{}`; MOSFET lines (M...), *.PININFO, .SUBCKT and .ENDS are read",
                line.text
            ));
        }
    }

    let name = name.ok_or("no .SUBCKT line")?;
    if !ended {
        return Err(format!(".SUBCKT {name} has no .ENDS"));
    }
    if let Some((net, _, number)) = directions.iter().find(|(net, _, _)| !ports.iter().any(|(port, _)| port == net)) {
        return Err(format!("line {number}: *.PININFO names {net}, which is no port of {name}"));
    }
    let mut with_directions = Vec::new();
    for (port, number) in ports {
        let direction = directions
            .iter()
            .find(|(net, _, _)| *net == port)
            .map(|(_, direction, _)| *direction)
            .ok_or_else(|| format!("line {number}: port {port} has no direction in *.PININFO"))?;
        with_directions.push(Port { name: port, direction });
    }
    Ok(Schematic { name, ports: with_directions, devices })
}

// What the template can draw

/// NMOS and PMOS width (um) for the model writer, which draws one row of each.
pub fn sizes(schematic: &Schematic, template: &Template) -> Result<(f64, f64), String> {
    let mut first: [Option<&Transistor>; 2] = [None, None];
    for device in &schematic.devices {
        let label = device.label();
        if (device.length - template.devices.length).abs() > SAME_LENGTH {
            return Err(format!("{label}: l = {} um, the template draws l = {} um", device.length, template.devices.length));
        }
        if device.fingers != 1 {
            return Err(format!("{label}: ng = {}, only single-finger devices are drawn", device.fingers));
        }
        if device.multiplier != 1 {
            return Err(format!("{label}: m = {}, each device must be written out", device.multiplier));
        }
        let (slot, bulk, side) = match device.kind {
            Kind::N => (0, VSS, "NMOS"),
            Kind::P => (1, VDD, "PMOS"),
        };
        if device.bulk != bulk {
            return Err(format!("{label}: {side} bulk is {}, it must be {bulk}", device.bulk));
        }
        match first[slot] {
            None => first[slot] = Some(device),
            Some(other) if (other.width - device.width).abs() > SAME_LENGTH => {
                return Err(format!(
                    "{label}: w = {} um unlike w = {} um of {}; every {side} of a slice has one width",
                    device.width, other.width, other.name
                ));
            }
            Some(_) => {}
        }
    }
    connections(schematic)?;
    match first {
        [Some(nmos), Some(pmos)] => Ok((nmos.width, pmos.width)),
        _ => Err(format!("{} has no devices", schematic.name)),
    }
}

/// Supplies, dangling nets, unused ports and device counts.
fn connections(schematic: &Schematic) -> Result<(), String> {
    for port in &schematic.ports {
        let supply = port.name == VDD || port.name == VSS;
        if port.direction == Direction::Both && !supply {
            return Err(format!("port {} has direction B; only the supplies {VDD} and {VSS} may", port.name));
        }
    }
    for supply in [VDD, VSS] {
        if !schematic.ports.iter().any(|port| port.name == supply && port.direction == Direction::Both) {
            return Err(format!("supply {supply} must be a port with direction B"));
        }
    }

    let mut terminals: Vec<(&str, usize, &Transistor)> = Vec::new();
    for device in &schematic.devices {
        for net in device.nets() {
            match terminals.iter_mut().find(|(known, _, _)| known == net) {
                Some(entry) => entry.1 += 1,
                None => terminals.push((net, 1, device)),
            }
        }
    }
    for port in &schematic.ports {
        let touched = schematic.devices.iter().any(|device| device.nets().contains(&&port.name) || device.bulk == port.name);
        if !touched {
            return Err(format!("port {} touches no device", port.name));
        }
    }
    if let Some((net, _, device)) = terminals.iter().find(|(net, count, _)| *count == 1 && !schematic.is_port(net)) {
        return Err(format!("net {net} touches one device terminal only, on {}", device.label()));
    }

    let nmos = schematic.devices.iter().filter(|device| device.kind == Kind::N).count();
    let pmos = schematic.devices.len() - nmos;
    if nmos != pmos {
        return Err(format!(
            "{} has {nmos} NMOS and {pmos} PMOS devices; every gate column pairs one of each",
            schematic.name
        ));
    }
    if nmos == 0 {
        return Err(format!("{} has no devices", schematic.name));
    }
    Ok(())
}

// Pairing into gate columns

/// Gate net of each half of a column label: `S` is a shared column, `SB/S` a split one.
fn halves(label: &str) -> (String, String) {
    match label.split_once('/') {
        Some((nmos, pmos)) => (nmos.to_string(), pmos.to_string()),
        None => (label.to_string(), label.to_string()),
    }
}

fn column_label(nmos: &str, pmos: &str) -> String {
    if nmos == pmos {
        nmos.to_string()
    } else {
        format!("{nmos}/{pmos}")
    }
}

/// One side's devices for the pairing walk.
struct Side {
    /// Device indices in the schematic
    devices: Vec<usize>,
    /// Distinct gate nets, in order of first use
    nets: Vec<String>,
    /// Gate net of each device, as an index into `nets`
    gate: Vec<usize>,
    /// Nearest earlier device of this side with the same gate and diffusion nets
    twin: Vec<Option<usize>>,
}

impl Side {
    fn new(schematic: &Schematic, kind: Kind) -> Side {
        let devices: Vec<usize> = (0..schematic.devices.len()).filter(|&i| schematic.devices[i].kind == kind).collect();
        let mut nets: Vec<String> = Vec::new();
        let mut gate = Vec::new();
        let mut twin = Vec::new();
        for (position, &index) in devices.iter().enumerate() {
            let device = &schematic.devices[index];
            if !nets.contains(&device.gate) {
                nets.push(device.gate.clone());
            }
            gate.push(nets.iter().position(|net| *net == device.gate).unwrap());
            let same = |other: &Transistor| {
                other.gate == device.gate
                    && ((other.drain == device.drain && other.source == device.source)
                        || (other.drain == device.source && other.source == device.drain))
            };
            twin.push((0..position).rev().find(|&earlier| same(&schematic.devices[devices[earlier]])));
        }
        Side { devices, nets, gate, twin }
    }
}

/// Walks the distinct pairings. A pairing is the gate net of each device's partner. Devices of one
/// side with equal gate and diffusion nets are interchangeable, so their partner choices are taken
/// in non-decreasing order, and every pairing is met exactly once.
struct Pairer<'a> {
    schematic: &'a Schematic,
    nmos: Side,
    pmos: Side,
    /// Partner choice of each device, as a position in its preference list
    nmos_choice: Vec<usize>,
    pmos_choice: Vec<usize>,
    /// PMOS of each gate net not yet taken by an NMOS
    free: Vec<usize>,
    /// Columns of (NMOS net, PMOS net) whose PMOS is not yet chosen
    open: Vec<Vec<usize>>,
    limit: usize,
    found: Vec<Vec<String>>,
    more: bool,
}

/// Partner nets in preference order: the device's own gate net first, so that shared-gate
/// columns are tried first, then the others in order.
fn preferences(own: &str, nets: &[String]) -> Vec<usize> {
    let mut order: Vec<usize> = (0..nets.len()).filter(|&i| nets[i] == own).collect();
    order.extend((0..nets.len()).filter(|&i| nets[i] != own));
    order
}

impl Pairer<'_> {
    fn nmos_step(&mut self, position: usize) -> bool {
        if position == self.nmos.devices.len() {
            return self.pmos_step(0);
        }
        let gate = self.nmos.gate[position];
        let choices = preferences(&self.nmos.nets[gate], &self.pmos.nets);
        let floor = self.nmos.twin[position].map_or(0, |twin| self.nmos_choice[twin]);
        for (rank, partner) in choices.into_iter().enumerate().skip(floor) {
            if self.free[partner] == 0 {
                continue;
            }
            self.free[partner] -= 1;
            self.open[gate][partner] += 1;
            self.nmos_choice[position] = rank;
            let go_on = self.nmos_step(position + 1);
            self.free[partner] += 1;
            self.open[gate][partner] -= 1;
            if !go_on {
                return false;
            }
        }
        true
    }

    fn pmos_step(&mut self, position: usize) -> bool {
        if position == self.pmos.devices.len() {
            return self.record();
        }
        let gate = self.pmos.gate[position];
        let choices = preferences(&self.pmos.nets[gate], &self.nmos.nets);
        let floor = self.pmos.twin[position].map_or(0, |twin| self.pmos_choice[twin]);
        for (rank, partner) in choices.into_iter().enumerate().skip(floor) {
            if self.open[partner][gate] == 0 {
                continue;
            }
            self.open[partner][gate] -= 1;
            self.pmos_choice[position] = rank;
            let go_on = self.pmos_step(position + 1);
            self.open[partner][gate] += 1;
            if !go_on {
                return false;
            }
        }
        true
    }

    /// Column label of every device; false once the limit is passed.
    fn record(&mut self) -> bool {
        if self.found.len() == self.limit {
            self.more = true;
            return false;
        }
        let mut labels = vec![String::new(); self.schematic.devices.len()];
        for (position, &index) in self.nmos.devices.iter().enumerate() {
            let own = &self.nmos.nets[self.nmos.gate[position]];
            let partner = preferences(own, &self.pmos.nets)[self.nmos_choice[position]];
            labels[index] = column_label(own, &self.pmos.nets[partner]);
        }
        for (position, &index) in self.pmos.devices.iter().enumerate() {
            let own = &self.pmos.nets[self.pmos.gate[position]];
            let partner = preferences(own, &self.nmos.nets)[self.pmos_choice[position]];
            labels[index] = column_label(&self.nmos.nets[partner], own);
        }
        self.found.push(labels);
        true
    }
}

/// Column label of every device for each distinct pairing, up to `limit` pairings; the flag says
/// whether more exist.
fn pairings(schematic: &Schematic, limit: usize) -> (Vec<Vec<String>>, bool) {
    let nmos = Side::new(schematic, Kind::N);
    let pmos = Side::new(schematic, Kind::P);
    let mut free = vec![0; pmos.nets.len()];
    for &gate in &pmos.gate {
        free[gate] += 1;
    }
    let mut pairer = Pairer {
        schematic,
        nmos_choice: vec![0; nmos.devices.len()],
        pmos_choice: vec![0; pmos.devices.len()],
        open: vec![vec![0; pmos.nets.len()]; nmos.nets.len()],
        nmos,
        pmos,
        free,
        limit,
        found: Vec::new(),
        more: false,
    };
    pairer.nmos_step(0);

    // A shared-gate column takes one poly line across both rows, so pairings with fewer split
    // columns go first.
    let mut found = pairer.found;
    found.sort_by_key(|labels| labels.iter().filter(|label| label.contains('/')).count());
    (found, pairer.more)
}

/// The schematic with every gate renamed to its column label, as the order search takes it.
fn network(schematic: &Schematic, labels: &[String]) -> Network {
    let mut devices = Vec::new();
    for kind in [Kind::N, Kind::P] {
        for (device, label) in schematic.devices.iter().zip(labels).filter(|(device, _)| device.kind == kind) {
            devices.push(Device {
                name: device.name.clone(),
                kind,
                gate: label.clone(),
                source: device.source.clone(),
                drain: device.drain.clone(),
            });
        }
    }

    // Run starts are ranked by the supplies, the output and then the internal nets.
    let mut gates: Vec<String> = Vec::new();
    let mut internal: Vec<String> = Vec::new();
    for device in &devices {
        if !gates.contains(&device.gate) {
            gates.push(device.gate.clone());
        }
    }
    let outputs = schematic.ports_of(Direction::Output);
    internal.extend(outputs.iter().skip(1).cloned());
    for device in &schematic.devices {
        for net in device.nets() {
            if !schematic.is_port(net) && !internal.contains(net) {
                internal.push(net.clone());
            }
        }
    }
    Network { devices, inputs: gates, output: outputs.first().cloned().unwrap_or_default(), internal }
}

/// Does diffusion column `index` of `run` on `side` need a contact? Only an interior column
/// whose net stands once in the run and joins exactly two diffusion terminals of that side, and
/// nothing else in the schematic, goes bare.
fn contacted(schematic: &Schematic, run: &Run, side: Kind, index: usize) -> bool {
    let nodes = match side {
        Kind::N => &run.n_nodes,
        Kind::P => &run.p_nodes,
    };
    if index == 0 || index + 1 >= nodes.len() {
        return true;
    }
    let net = &nodes[index];
    if nodes.iter().filter(|node| *node == net).count() != 1 || net == VDD || net == VSS || schematic.is_port(net) {
        return true;
    }
    let mut terminals = 0;
    for device in &schematic.devices {
        if device.gate == *net || device.bulk == *net {
            return true;
        }
        let hits = [&device.drain, &device.source].into_iter().filter(|node| *node == net).count();
        if hits > 0 && device.kind != side {
            return true;
        }
        terminals += hits;
    }
    terminals != 2
}

fn topology(schematic: &Schematic, layout: &Layout) -> Topology {
    let mut runs = Vec::new();
    for run in &layout.runs {
        let columns = (0..run.n_nodes.len())
            .map(|index| Column {
                net_n: run.n_nodes[index].clone(),
                net_p: run.p_nodes[index].clone(),
                contact_n: contacted(schematic, run, Kind::N, index),
                contact_p: contacted(schematic, run, Kind::P, index),
            })
            .collect();
        let gate_nets = run.gates.iter().map(|label| halves(label)).collect();
        runs.push(RunSpec { gates: run.gates.clone(), gate_nets, columns });
    }
    Topology {
        runs,
        inputs: schematic.ports_of(Direction::Input),
        outputs: schematic.ports_of(Direction::Output),
    }
}

/// Gate orders of a schematic as the model writer takes them: of every pairing of NMOS and PMOS into
/// columns, the orders with the fewest runs over all pairings, by pairing, then order, up to `cap`.
/// The flag says whether orders or pairings were left out.
pub fn topologies(schematic: &Schematic, cap: usize) -> Result<(Vec<Topology>, bool), String> {
    topologies_within(schematic, None, cap, MAX_PAIRINGS)
}

/// The orders of every pairing with exactly `runs` runs, by pairing, then order, up to `cap`.
pub fn topologies_with_runs(schematic: &Schematic, runs: usize, cap: usize) -> Result<(Vec<Topology>, bool), String> {
    topologies_within(schematic, Some(runs), cap, MAX_PAIRINGS)
}

fn topologies_within(
    schematic: &Schematic,
    runs: Option<usize>,
    cap: usize,
    pairing_limit: usize,
) -> Result<(Vec<Topology>, bool), String> {
    connections(schematic)?;
    for device in &schematic.devices {
        if let Some(net) = device.nets().into_iter().find(|net| net.contains('/')) {
            return Err(format!(
                "{}: net {net} holds `/`, which joins the two gate nets of a split-gate column",
                device.label()
            ));
        }
    }

    let cap = cap.max(1);
    let (pairings, mut more) = pairings(schematic, pairing_limit);
    let networks: Vec<Network> = pairings.iter().map(|labels| network(schematic, labels)).collect();
    let failed = |pairing: usize, error: ExprError| format!("{} pairing {pairing}: {error}", schematic.name);

    // Without a run count, the fewest over all pairings
    let runs = match runs {
        Some(runs) => runs,
        None => {
            let mut fewest = usize::MAX;
            for (pairing, network) in networks.iter().enumerate() {
                fewest = fewest.min(expr::fewest_runs(network, expr::DEFAULT_SEARCH_LIMIT).map_err(|e| failed(pairing, e))?);
            }
            fewest
        }
    };

    let mut found: Vec<Topology> = Vec::new();
    for (pairing, network) in networks.iter().enumerate() {
        let orders = expr::orders_with_runs(network, runs, expr::DEFAULT_SEARCH_LIMIT, cap).map_err(|e| failed(pairing, e))?;
        more |= orders.more;
        for layout in &orders.layouts {
            expr::validate_layout(network, layout).map_err(|e| failed(pairing, e))?;
            if found.len() == cap {
                return Ok((found, true));
            }
            found.push(topology(schematic, layout));
        }
    }
    Ok((found, more))
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::front;
    use std::collections::BTreeMap;
    use std::path::Path;

    const INVERTER: &str = "\
.SUBCKT inv A Y VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B
MN0 Y A VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MP0 Y A VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
.ENDS
";

    const BUFFER: &str = "\
.SUBCKT buf A Y VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B
MN0 X A VSS VSS sg13_lv_nmos w=0.74u l=0.13u
MP0 X A VDD VDD sg13_lv_pmos w=1.12u l=0.13u
MN1 Y X VSS VSS sg13_lv_nmos w=0.74u l=0.13u
MP1 Y X VDD VDD sg13_lv_pmos w=1.12u l=0.13u
.ENDS
";

    fn template() -> Template {
        Template::load(Path::new(concat!(env!("CARGO_MANIFEST_DIR"), "/../tech/slice_template.toml"))).unwrap()
    }

    fn read(cell: &str) -> Schematic {
        let path = format!("{}/../cdl/{cell}.cdl", env!("CARGO_MANIFEST_DIR"));
        parse(&std::fs::read_to_string(&path).unwrap(), &template()).unwrap_or_else(|e| panic!("{path}: {e}"))
    }

    fn listing(topology: &Topology) -> String {
        let runs: Vec<String> = topology.runs.iter().map(|run| run.gates.join(" ")).collect();
        runs.join(" | ")
    }

    /// Column label of every device, found by matching each column half to a device of the
    /// schematic on its gate net and diffusion nets. Every device must be placed exactly once.
    fn placed(schematic: &Schematic, topology: &Topology) -> BTreeMap<String, String> {
        let mut labels = BTreeMap::new();
        for run in &topology.runs {
            assert_eq!(run.gate_nets.len(), run.gates.len());
            for (index, label) in run.gates.iter().enumerate() {
                let (nmos_gate, pmos_gate) = &run.gate_nets[index];
                assert_eq!(label.contains('/'), nmos_gate != pmos_gate, "{label}");
                for (kind, gate, left, right) in [
                    (Kind::N, nmos_gate, &run.columns[index].net_n, &run.columns[index + 1].net_n),
                    (Kind::P, pmos_gate, &run.columns[index].net_p, &run.columns[index + 1].net_p),
                ] {
                    let device = schematic
                        .devices
                        .iter()
                        .find(|device| {
                            device.kind == kind
                                && device.gate == *gate
                                && !labels.contains_key(&device.name)
                                && ((device.drain == *left && device.source == *right)
                                    || (device.drain == *right && device.source == *left))
                        })
                        .unwrap_or_else(|| panic!("{}: no free {kind:?}MOS {left} {gate} {right}", listing(topology)));
                    labels.insert(device.name.clone(), label.clone());
                }
            }
        }
        assert_eq!(labels.len(), schematic.devices.len(), "{}", listing(topology));
        labels
    }

    fn labels(pairs: &[(&str, &str)]) -> BTreeMap<String, String> {
        pairs.iter().map(|(device, label)| (device.to_string(), label.to_string())).collect()
    }

    fn distinct_pairings(schematic: &Schematic, topologies: &[Topology]) -> Vec<BTreeMap<String, String>> {
        let mut found: Vec<BTreeMap<String, String>> = Vec::new();
        for topology in topologies {
            let labels = placed(schematic, topology);
            if !found.contains(&labels) {
                found.push(labels);
            }
        }
        found
    }

    #[test]
    fn reads_the_leaf() {
        let leaf = read("urf_tgmux2_1");
        assert_eq!(leaf.name, "urf_tgmux2_1");
        let ports: Vec<(&str, Direction)> = leaf.ports.iter().map(|port| (port.name.as_str(), port.direction)).collect();
        use Direction::*;
        assert_eq!(ports, [("A0", Input), ("A1", Input), ("S", Input), ("Y", Output), ("VDD", Both), ("VSS", Both)]);
        assert_eq!(leaf.devices.len(), 6);
        let mp1 = &leaf.devices[3];
        assert_eq!((mp1.name.as_str(), mp1.kind, mp1.gate.as_str(), mp1.source.as_str()), ("MP1", Kind::P, "SB", "A1"));
        assert_eq!(sizes(&leaf, &template()), Ok((0.74, 1.12)));
    }

    #[test]
    fn keywords_and_numbers_read_in_any_case() {
        let text = "\
* inverter spelt another way
.subckt inv A Y VDD VSS
*.pininfo A:i Y:o
+ VDD:b VSS:B
mn0 Y A VSS VSS SG13_LV_NMOS W=7.4e-7 L=0.13U
+ NG=1 M=1

MP0 Y A VDD VDD sg13_lv_pmos w=1.12u
+ l=1.3e-7
.ends inv
";
        let template = template();
        let this = parse(text, &template).unwrap();
        let that = parse(INVERTER, &template).unwrap();
        assert_eq!(this.ports, that.ports);
        assert_eq!(this.devices[0].line, 5);
        assert_eq!(this.devices[1].line, 8);
        let (nmos, pmos) = sizes(&this, &template).unwrap();
        assert!((nmos - 0.74).abs() < 1e-12 && (pmos - 1.12).abs() < 1e-12);
    }

    #[test]
    fn leaf_pairings() {
        let leaf = read("urf_tgmux2_1");
        let (all, more) = topologies(&leaf, 100_000).unwrap();
        assert!(!more);

        let shared = labels(&[("MN0", "SB"), ("MP1", "SB"), ("MN1", "S"), ("MP0", "S"), ("MN2", "S"), ("MP2", "S")]);
        let gates = labels(&[("MN0", "SB/S"), ("MP0", "SB/S"), ("MN1", "S/SB"), ("MP1", "S/SB"), ("MN2", "S"), ("MP2", "S")]);
        let crossed = [
            labels(&[("MN0", "SB/S"), ("MP0", "SB/S"), ("MN1", "S"), ("MP2", "S"), ("MN2", "S/SB"), ("MP1", "S/SB")]),
            labels(&[("MN0", "SB/S"), ("MP2", "SB/S"), ("MN1", "S"), ("MP0", "S"), ("MN2", "S/SB"), ("MP1", "S/SB")]),
            labels(&[("MN0", "SB/S"), ("MP2", "SB/S"), ("MN1", "S/SB"), ("MP1", "S/SB"), ("MN2", "S"), ("MP0", "S")]),
        ];
        let (raw, _) = pairings(&leaf, MAX_PAIRINGS);
        let found: Vec<BTreeMap<String, String>> = raw
            .iter()
            .map(|labels| leaf.devices.iter().zip(labels).map(|(d, label)| (d.name.clone(), label.clone())).collect())
            .collect();
        assert_eq!(found.len(), 5);
        assert_eq!(found[0], shared);
        for pairing in crossed.iter().chain(std::iter::once(&gates)) {
            assert!(found.contains(pairing), "{pairing:?}");
        }

        // The crossed pairings need three runs, so only the shared and the transmission-gate pairings
        // are listed, the shared one first
        assert!(all.iter().all(|topology| topology.runs.len() == 2));
        assert_eq!(listing(&all[0]), "SB S | S");
        assert_eq!(distinct_pairings(&leaf, &all), [shared, gates]);

        for topology in &all {
            assert_eq!(topology.inputs, ["A0", "A1", "S"]);
            assert_eq!(topology.outputs, ["Y"]);
            assert!(topology.runs.iter().flat_map(|run| &run.columns).all(|column| column.contact_n && column.contact_p));
        }
    }

    /// A pairing as the search sees it: every device's kind, gate, diffusion nets and column label.
    type Key = Vec<(bool, String, String, String, String)>;

    fn network_key(schematic: &Schematic, labels: &[String]) -> Key {
        let mut key: Vec<_> = schematic
            .devices
            .iter()
            .zip(labels)
            .map(|(device, label)| {
                let mut ends = [device.drain.clone(), device.source.clone()];
                ends.sort();
                let [low, high] = ends;
                (device.kind == Kind::N, device.gate.clone(), low, high, label.clone())
            })
            .collect();
        key.sort();
        key
    }

    /// Every bijection of NMOS onto PMOS, kept once per distinct network key.
    fn every_pairing(schematic: &Schematic) -> Vec<Key> {
        fn walk(pmos: &mut Vec<usize>, depth: usize, out: &mut Vec<Vec<usize>>) {
            if depth == pmos.len() {
                out.push(pmos.clone());
                return;
            }
            for index in depth..pmos.len() {
                pmos.swap(depth, index);
                walk(pmos, depth + 1, out);
                pmos.swap(depth, index);
            }
        }
        let devices = &schematic.devices;
        let nmos: Vec<usize> = (0..devices.len()).filter(|&i| devices[i].kind == Kind::N).collect();
        let mut pmos: Vec<usize> = (0..devices.len()).filter(|&i| devices[i].kind == Kind::P).collect();
        let mut orders = Vec::new();
        walk(&mut pmos, 0, &mut orders);
        let mut keys = Vec::new();
        for order in orders {
            let mut labels = vec![String::new(); devices.len()];
            for (&n, &p) in nmos.iter().zip(&order) {
                let label = column_label(&devices[n].gate, &devices[p].gate);
                labels[n] = label.clone();
                labels[p] = label;
            }
            let key = network_key(schematic, &labels);
            if !keys.contains(&key) {
                keys.push(key);
            }
        }
        keys
    }

    #[test]
    fn pairings_are_distinct_and_complete() {
        let template = template();
        let twins = parse(
            "\
.SUBCKT twins A B Y Z VDD VSS
*.PININFO A:I B:I Y:O Z:O VDD:B VSS:B
MN0 Y A VSS VSS sg13_lv_nmos w=0.74u l=0.13u
MN1 VSS A Y VSS sg13_lv_nmos w=0.74u l=0.13u
MN2 Z B VSS VSS sg13_lv_nmos w=0.74u l=0.13u
MP0 Y A VDD VDD sg13_lv_pmos w=1.12u l=0.13u
MP1 Y A VDD VDD sg13_lv_pmos w=1.12u l=0.13u
MP2 Z B VDD VDD sg13_lv_pmos w=1.12u l=0.13u
.ENDS
",
            &template,
        )
        .unwrap();
        for (schematic, count) in [(read("urf_tgmux2_1"), 5), (read("urf_nand4_1"), 24), (twins, 2)] {
            let (found, more) = pairings(&schematic, 1000);
            assert!(!more);
            let mut keys: Vec<_> = found.iter().map(|labels| network_key(&schematic, labels)).collect();
            let splits: Vec<usize> =
                found.iter().map(|labels| labels.iter().filter(|label| label.contains('/')).count()).collect();
            assert_eq!(splits[0], 0, "{}", schematic.name);
            assert!(splits.windows(2).all(|pair| pair[0] <= pair[1]), "{}: {splits:?}", schematic.name);
            let mut expected = every_pairing(&schematic);
            assert_eq!(keys.len(), count, "{}", schematic.name);
            keys.sort();
            let before = keys.len();
            keys.dedup();
            assert_eq!(keys.len(), before, "{}: a pairing listed twice", schematic.name);
            expected.sort();
            assert_eq!(keys, expected, "{}", schematic.name);
        }
    }

    #[test]
    fn cap_and_pairing_bound_set_the_flag() {
        let leaf = read("urf_tgmux2_1");
        let count = topologies(&leaf, 100_000).unwrap().0.len();
        let (all, more) = topologies(&leaf, count).unwrap();
        assert_eq!((all.len(), more), (count, false));
        let (some, more) = topologies(&leaf, count - 1).unwrap();
        assert_eq!((some.len(), more), (count - 1, true));
        assert_eq!(listing(&some[0]), listing(&all[0]));

        let (pairings_found, more) = pairings(&leaf, 5);
        assert_eq!((pairings_found.len(), more), (5, false));
        let (pairings_found, more) = pairings(&leaf, 4);
        assert_eq!((pairings_found.len(), more), (4, true));
        let (_, more) = topologies_within(&leaf, None, 100_000, 4).unwrap();
        assert!(more);
        let (within, more) = topologies_within(&leaf, None, 100_000, 5).unwrap();
        assert!(!more);
        assert_eq!(within.len(), count);
    }

    #[test]
    fn nand4_matches_the_expression_path() {
        let nand = read("urf_nand4_1");
        let (expected, expected_more) = front::topologies("Y=~(A&B&C&D);", 1000).unwrap();
        let (found, _) = topologies(&nand, 1000).unwrap();
        assert!(!expected_more);
        assert_eq!(distinct_pairings(&nand, &found).len(), 24, "every NMOS with every PMOS");

        let ports = ["A", "B", "C", "D", "Y", "VDD", "VSS"];
        let mut renamed: BTreeMap<String, String> = BTreeMap::new();
        for (mine, theirs) in found.iter().zip(&expected) {
            assert_eq!(mine.inputs, theirs.inputs);
            assert_eq!(mine.outputs, theirs.outputs);
            assert_eq!(mine.runs.len(), theirs.runs.len());
            for (run, other) in mine.runs.iter().zip(&theirs.runs) {
                assert_eq!(run.gates, other.gates);
                assert_eq!(run.gate_nets, other.gate_nets);
                assert_eq!(run.columns.len(), other.columns.len());
                for (column, wanted) in run.columns.iter().zip(&other.columns) {
                    assert_eq!((column.contact_n, column.contact_p), (wanted.contact_n, wanted.contact_p));
                    for (net, want) in [(&column.net_n, &wanted.net_n), (&column.net_p, &wanted.net_p)] {
                        if ports.contains(&want.as_str()) {
                            assert_eq!(net, want);
                        } else {
                            assert!(!ports.contains(&net.as_str()), "{net} stands for {want}");
                            assert_eq!(renamed.entry(want.clone()).or_insert(net.clone()), net, "{want}");
                        }
                    }
                }
            }
        }
        let mut images: Vec<&String> = renamed.values().collect();
        images.sort();
        images.dedup();
        assert_eq!(images.len(), renamed.len(), "{renamed:?}");
        assert_eq!(renamed.len(), 3);
        let bare: Vec<bool> = found[0].runs[0].columns.iter().map(|column| column.contact_n).collect();
        assert_eq!(bare, [true, false, false, false, true]);
    }

    #[test]
    fn garbled_schematics_stop() {
        let template = template();
        let inverter = |from: &str, to: &str| {
            assert!(INVERTER.contains(from), "{from}");
            INVERTER.replacen(from, to, 1)
        };
        for (text, names) in [
            (inverter("MP0 Y", "X1 A Y inv\nMP0 Y"), vec!["line 4", "X1"]),
            (inverter("Y A VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1", "Y A"), vec!["line 3", "MN0"]),
            (inverter("VSS sg13_lv_nmos w", "VSS w"), vec!["MN0"]),
            (inverter("sg13_lv_nmos", "nokit_nmos"), vec!["line 3", "MN0", "nokit_nmos"]),
            (inverter("MP0", "mn0"), vec!["line 4", "mn0", "MN0"]),
            (inverter(".ENDS\n", ""), vec!["inv", ".ENDS"]),
            (inverter(".SUBCKT inv A Y VDD VSS\n", ""), vec!["line 1", ".SUBCKT"]),
            (String::new(), vec![".SUBCKT"]),
            (inverter(".ENDS", ".SUBCKT other A\n.ENDS"), vec!["line 5", "other", "inv"]),
            (inverter(".ENDS", ".ENDS\nMN9 Y A VSS VSS sg13_lv_nmos w=0.74u l=0.13u"), vec!["line 6", "MN9"]),
            (inverter(".ENDS", ".ENDS other"), vec!["other"]),
            (inverter(" Y:O", ""), vec!["port Y"]),
            (inverter("VSS:B", "VSS:B EN:I"), vec!["EN"]),
            (inverter("A:I", "A:I A:O"), vec!["A"]),
            (inverter("A:I", "A:X"), vec!["A:X"]),
            (inverter("A:I", "A"), vec!["`A`"]),
            (inverter("A Y VDD VSS\n", "A Y VDD VSS A\n"), vec!["port A"]),
            (inverter("w=0.74u", "w=wide"), vec!["MN0", "w=wide"]),
            (inverter("w=0.74u", "w=-0.74u"), vec!["MN0", "w=-0.74u"]),
            (inverter("w=0.74u", "w=0.74u w=0.8u"), vec!["MN0", "w=0.8u"]),
            (inverter("w=0.74u l=0.13u", "w=0.74u"), vec!["MN0", " l"]),
            (inverter("ng=1 m=1\nMP0", "ng=1 m=1 as=1p\nMP0"), vec!["MN0", "as=1p"]),
            (inverter("ng=1 m=1\nMP0", "ng=0 m=1\nMP0"), vec!["MN0", "ng=0"]),
            (inverter("ng=1 m=1\nMP0", "ng=1 m=1.5\nMP0"), vec!["MN0", "m=1.5"]),
            (inverter("MN0 Y", "MN0 y"), vec!["line 3", "`y`", "`Y`"]),
            (format!("+ x\n{INVERTER}"), vec!["line 1", "`+`"]),
        ] {
            let error = parse(&text, &template).map(|_| ()).unwrap_err();
            for name in names {
                assert!(error.contains(name), "{error} should name {name}:\n{text}");
            }
        }
        assert!(parse(INVERTER, &template).is_ok());
    }

    #[test]
    fn undrawable_schematics_stop() {
        let template = template();
        let buffer = |from: &str, to: &str| {
            assert!(BUFFER.contains(from), "{from}");
            BUFFER.replacen(from, to, 1)
        };
        let stops = |text: &str| sizes(&parse(text, &template).unwrap(), &template).unwrap_err();
        assert_eq!(sizes(&parse(BUFFER, &template).unwrap(), &template), Ok((0.74, 1.12)));
        assert!(sizes(&parse(&buffer("l=0.13u", "l=1.3e-7"), &template).unwrap(), &template).is_ok());

        for (text, names) in [
            (buffer("MP0 X A VDD VDD sg13_lv_pmos w=1.12u l=0.13u", "MP0 X A VDD VDD sg13_lv_pmos w=1.12u l=0.131u"), vec!["MP0", "0.131"]),
            (buffer("l=0.13u\nMP0", "l=0.13u ng=2\nMP0"), vec!["MN0", "ng = 2"]),
            (buffer("l=0.13u\nMP0", "l=0.13u m=2\nMP0"), vec!["MN0", "m = 2"]),
            (buffer("MN1 Y X VSS VSS sg13_lv_nmos w=0.74u", "MN1 Y X VSS VSS sg13_lv_nmos w=0.75u"), vec!["MN1", "0.75", "MN0"]),
            (buffer("MN0 X A VSS VSS sg13_lv_nmos w=0.74u", "MN0 X A VSS VSS sg13_lv_nmos w=0.75u"), vec!["MN1", "0.74", "MN0"]),
            (buffer("MP1 Y X VDD VDD sg13_lv_pmos w=1.12u", "MP1 Y X VDD VDD sg13_lv_pmos w=1.1u"), vec!["MP1", "1.1"]),
            (buffer("MN1 Y X VSS VSS", "MN1 Y X VSS VDD"), vec!["MN1", "VSS"]),
            (buffer("MP1 Y X VDD VDD", "MP1 Y X VDD VSS"), vec!["MP1", "VDD"]),
            (buffer("MN1 Y X VSS", "MN1 Y Z VSS"), vec!["net Z", "MN1"]),
            (buffer("MN1 Y X VSS", "MN1 Y X W"), vec!["net W", "MN1"]),
            (buffer("A Y VDD VSS\n*.PININFO", "A Y EN VDD VSS\n*.PININFO EN:I"), vec!["port EN"]),
            (buffer("VDD:B", "VDD:I"), vec!["VDD"]),
            (buffer("A Y VDD VSS\n*.PININFO A:I Y:O VDD:B VSS:B", "A Y VDD\n*.PININFO A:I Y:O VDD:B"), vec!["VSS"]),
            (buffer("A:I", "A:B"), vec!["port A"]),
            (buffer("MP1 Y X VDD VDD sg13_lv_pmos w=1.12u l=0.13u\n", ""), vec!["2 NMOS and 1 PMOS"]),
            (buffer("MN1 Y X VSS VSS sg13_lv_nmos w=0.74u l=0.13u\n", ""), vec!["1 NMOS and 2 PMOS"]),
        ] {
            let error = stops(&text);
            for name in names {
                assert!(error.contains(name), "{error} should name {name}:\n{text}");
            }
        }
        let empty = ".SUBCKT none VDD VSS\n*.PININFO VDD:B VSS:B\n.ENDS\n";
        assert!(stops(empty).contains("touches no device"));
    }

    #[test]
    fn topologies_stop_on_what_cannot_be_paired() {
        let template = template();
        let odd = parse(&BUFFER.replacen("MP1 Y X VDD VDD sg13_lv_pmos w=1.12u l=0.13u\n", "", 1), &template).unwrap();
        assert!(topologies(&odd, 8).unwrap_err().contains("2 NMOS and 1 PMOS"));
        let slash = parse(&BUFFER.replace(" X ", " X/1 "), &template).unwrap();
        let error = topologies(&slash, 8).unwrap_err();
        assert!(error.contains("X/1") && error.contains("MN0"), "{error}");
        let (buffer, more) = topologies(&parse(BUFFER, &template).unwrap(), 8).unwrap();
        assert!(!more);
        assert_eq!(listing(&buffer[0]), "A X");
    }

    #[test]
    fn bare_columns_follow_the_rule() {
        let template = template();
        let chain = "\
.SUBCKT nand A B Y VDD VSS
*.PININFO A:I B:I Y:O VDD:B VSS:B
MN0 Y A x VSS sg13_lv_nmos w=0.74u l=0.13u
MN1 x B VSS VSS sg13_lv_nmos w=0.74u l=0.13u
MP0 Y A VDD VDD sg13_lv_pmos w=1.12u l=0.13u
MP1 Y B VDD VDD sg13_lv_pmos w=1.12u l=0.13u
.ENDS
";
        let run = |nodes: &[&str]| Run {
            gates: vec!["A".into(); nodes.len() - 1],
            n_nodes: nodes.iter().map(|node| node.to_string()).collect(),
            p_nodes: vec!["VDD".into(); nodes.len()],
        };
        let bare = |text: &str, nodes: &[&str], index: usize| {
            !contacted(&parse(text, &template).unwrap(), &run(nodes), Kind::N, index)
        };
        assert!(bare(chain, &["Y", "x", "VSS"], 1));
        assert!(!bare(chain, &["x", "Y", "VSS"], 0), "run end");
        assert!(!bare(chain, &["Y", "VSS", "x"], 2), "run end");
        assert!(!bare(chain, &["Y", "x", "VSS", "x"], 1), "twice in the run");
        assert!(!bare(chain, &["VSS", "Y", "x"], 1), "port");
        assert!(!bare(chain, &["Y", "VSS", "x"], 1), "supply");

        let with_gate = chain.replace("MP1 Y B VDD", "MP1 Y x VDD");
        assert!(!bare(&with_gate, &["Y", "x", "VSS"], 1), "gate");
        let other_side = chain.replace("MP1 Y B VDD", "MP1 x B VDD");
        assert!(!bare(&other_side, &["Y", "x", "VSS"], 1), "PMOS terminal");
        let three = chain.replace(".ENDS", "MN2 x B VSS VSS sg13_lv_nmos w=0.74u l=0.13u\n.ENDS");
        assert!(!bare(&three, &["Y", "x", "VSS"], 1), "three terminals");
        let port = chain.replace("A B Y VDD VSS\n*.PININFO", "A B Y x VDD VSS\n*.PININFO x:O");
        assert!(!bare(&port, &["Y", "x", "VSS"], 1), "port");
        let bulk = chain.replace("MP1 Y B VDD VDD", "MP1 Y B VDD x");
        assert!(!bare(&bulk, &["Y", "x", "VSS"], 1), "bulk");
    }
}
