use crate::expr::{self, Kind, Layout, Network};
use crate::model::{Column, RunSpec, Topology};

/// Bound on the gate orders handed to the solver for one slice, by count.
pub const MAX_ORDERS: usize = 32;

/// Gate orders of a one-line expression as the model writer takes them: every order with the
/// fewest diffusion runs, up to `cap`, the one that [`expr::order`] picks first. The flag says
/// whether orders were left out by the cap.
pub fn topologies(line: &str, cap: usize) -> Result<(Vec<Topology>, bool), String> {
    let network = network(line)?;
    let runs = expr::fewest_runs(&network, expr::DEFAULT_SEARCH_LIMIT).map_err(|e| e.to_string())?;
    orders(&network, runs, cap)
}

/// Gate orders of a one-line expression with exactly `runs` diffusion runs, up to `cap`.
pub fn topologies_with_runs(line: &str, runs: usize, cap: usize) -> Result<(Vec<Topology>, bool), String> {
    orders(&network(line)?, runs, cap)
}

fn network(line: &str) -> Result<Network, String> {
    let expression = expr::parse(line).map_err(|e| e.to_string())?;
    Ok(expr::networks(&expression))
}

fn orders(network: &Network, runs: usize, cap: usize) -> Result<(Vec<Topology>, bool), String> {
    let orders = expr::orders_with_runs(network, runs, expr::DEFAULT_SEARCH_LIMIT, cap).map_err(|e| e.to_string())?;
    let mut out = Vec::new();
    for layout in &orders.layouts {
        expr::validate_layout(network, layout).map_err(|e| e.to_string())?;
        out.push(from_layout(network, layout));
    }
    Ok((out, orders.more))
}

/// The first gate order of a one-line expression, the one that [`expr::order`] picks.
pub fn topology(line: &str) -> Result<Topology, String> {
    let (mut all, _) = topologies(line, 1)?;
    Ok(all.remove(0))
}

fn from_layout(network: &Network, layout: &Layout) -> Topology {
    let mut runs = Vec::new();
    for run in &layout.runs {
        let columns = (0..run.n_nodes.len())
            .map(|j| Column {
                net_n: run.n_nodes[j].clone(),
                net_p: run.p_nodes[j].clone(),
                contact_n: expr::contacted(run, Kind::N, j),
                contact_p: expr::contacted(run, Kind::P, j),
            })
            .collect();
        let gate_nets = run.gates.iter().map(|g| (g.clone(), g.clone())).collect();
        runs.push(RunSpec { gates: run.gates.clone(), gate_nets, columns });
    }
    Topology { runs, inputs: network.inputs.clone(), outputs: vec![network.output.clone()] }
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn nand4_is_one_run_with_three_bare_columns() {
        let topology = topology("Y=~(A&B&C&D);").unwrap();
        assert_eq!(topology.runs.len(), 1);
        let run = &topology.runs[0];
        assert_eq!(run.gates, ["A", "B", "C", "D"]);
        let bare: Vec<bool> = run.columns.iter().map(|c| c.contact_n).collect();
        assert_eq!(bare, [true, false, false, false, true]);
        assert!(run.columns.iter().all(|c| c.contact_p));
        assert_eq!(run.columns[0].net_n, "Y");
        assert_eq!(run.columns[4].net_n, "VSS");
    }

    #[test]
    fn garbled_expression_stops() {
        assert!(topology("Y=~(A&B").is_err());
    }
}
