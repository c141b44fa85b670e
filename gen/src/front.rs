use crate::expr::{self, Kind};
use crate::model::{Column, RunSpec, Topology};

/// Networks and gate order of a one-line expression, as the model writer takes them.
pub fn topology(line: &str) -> Result<Topology, String> {
    let expression = expr::parse(line).map_err(|e| e.to_string())?;
    let network = expr::networks(&expression);
    let layout = expr::order(&network).map_err(|e| e.to_string())?;
    expr::validate_layout(&network, &layout).map_err(|e| e.to_string())?;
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
        runs.push(RunSpec { gates: run.gates.clone(), columns });
    }
    Ok(Topology { runs, inputs: network.inputs.clone(), output: network.output.clone() })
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
