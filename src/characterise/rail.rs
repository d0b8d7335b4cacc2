// Rail devices of a three-state driver

use super::planned::CellPlan;
use anyhow::{Result, bail};
use std::collections::BTreeSet;

// one FET instance of a subcircuit
#[derive(Clone, Debug, PartialEq)]
pub struct Fet {
    pub name: String,
    pub drain: String,
    pub source: String,
    pub model: String,
}

impl Fet {
    pub fn pfet(&self) -> bool {
        self.model.to_lowercase().contains("__pfet_")
    }

    // The channel current as ngspice names it. The PDK wraps each model in a subcircuit whose device is the model's
    // name with an m in front, under the netlist's instance of the cell.
    pub fn current(&self, instance: &str) -> String {
        format!("@m.{instance}.{}.m{}[id]", self.name, self.model).to_lowercase()
    }
}

// the net of a node: Magic names a device terminal NET.tN and an inner point NET.nN
pub fn net(node: &str) -> &str {
    node.split('.').next().unwrap_or(node)
}

// every FET of the subcircuit, one line each as Magic and the kit write them
pub fn fets(netlist: &str, subckt: &str) -> Result<Vec<Fet>> {
    let start = format!(".subckt {} ", subckt.to_lowercase());
    let mut lines = netlist.lines().skip_while(|line| !line.to_lowercase().starts_with(&start));
    if lines.next().is_none() {
        bail!("the netlist has no subcircuit {subckt}");
    }
    let mut found = Vec::new();
    for line in lines.take_while(|line| !line.to_lowercase().starts_with(".ends")) {
        let words: Vec<&str> = line.split_whitespace().collect();
        if !line.starts_with(['X', 'x']) || !super::extract::is_fet(&words) {
            continue;
        }
        let Some(at) = super::access::model_at(&words).filter(|at| *at >= 5) else { bail!("{subckt}: the FET line {line:?} has no four terminals") };
        found.push(Fet { name: words[0].to_string(), drain: words[1].to_string(), source: words[3].to_string(), model: words[at].to_string() });
    }
    Ok(found)
}

// The devices of the output's stack that touch the rail: pfets on the power rail where the output is driven high,
// nfets on the ground rail where it is driven low. The stack is every net reached from the output through devices of
// that kind without passing the rail.
pub fn devices<'a>(fets: &'a [Fet], output: &str, rail: &str, pfet: bool) -> Result<Vec<&'a Fet>> {
    let kind: Vec<&Fet> = fets.iter().filter(|fet| fet.pfet() == pfet).collect();
    let mut stack: BTreeSet<&str> = [output].into();
    loop {
        let before = stack.len();
        for fet in &kind {
            let (drain, source) = (net(&fet.drain), net(&fet.source));
            for (near, far) in [(drain, source), (source, drain)] {
                if stack.contains(near) && far != rail {
                    stack.insert(far);
                }
            }
        }
        if stack.len() == before {
            break;
        }
    }

    // rail devices in instance order
    let on_rail: Vec<&Fet> = kind
        .into_iter()
        .filter(|fet| {
            let (drain, source) = (net(&fet.drain), net(&fet.source));
            (drain == rail && stack.contains(source)) || (source == rail && stack.contains(drain))
        })
        .collect();
    if on_rail.is_empty() {
        bail!("no {} joins {output} to {rail}", if pfet { "pfet" } else { "nfet" });
    }
    Ok(on_rail)
}

// the rail devices of a cell's output for the edge that leaves the rail it was driven to
pub fn of_cell<'a>(cell: &CellPlan, fets: &'a [Fet], output: &str, driven_high: bool) -> Result<Vec<&'a Fet>> {
    let pg_type = if driven_high { "primary_power" } else { "primary_ground" };
    let rails: Vec<&str> = cell.structure.pg_pins.iter().filter(|pin| pin.pg_type == pg_type).map(|pin| pin.name.as_str()).collect();
    let [rail] = rails[..] else { bail!("{}: {} pg_pins of type {pg_type}, one expected", cell.name, rails.len()) };
    devices(fets, output, rail, driven_high).map_err(|error| anyhow::anyhow!("{}: {error}", cell.name))
}

#[cfg(test)]
mod tests {
    use super::*;

    // ebufn_2's output stacks as Magic writes them, with the A and TE_B inverters beside them
    const EBUFN: &str = ".subckt sky130_fd_sc_hd__ebufn_2 A TE_B VGND VNB VPB VPWR Z\n\
        X0 a_320_309.t0 a_27_47.t4 Z.t0 VPB.t0 sky130_fd_pr__pfet_01v8_hvt ad=0.26 w=1 l=0.15\n\
        X1 Z.t1 a_27_47.t5 a_320_309.t1 VPB.t1 sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15\n\
        X2 VPWR.t2 A.t1 a_27_47.t0 VPB.t2 sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15\n\
        X3 VGND.t2 a_214_47.t3 a_392_47.t1 VNB.t1 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15\n\
        X4 a_214_47.t0 TE_B.t3 VPWR.t1 VPB.t3 sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15\n\
        X5 a_320_309.t3 TE_B.t1 VPWR.t3 VPB.t5 sky130_fd_pr__pfet_01v8_hvt w=0.94 l=0.15\n\
        X6 a_392_47.t0 a_214_47.t2 VGND.t1 VNB.t0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15\n\
        X7 VPWR.t0 TE_B.t2 a_320_309.t2 VPB.t4 sky130_fd_pr__pfet_01v8_hvt w=0.94 l=0.15\n\
        X8 Z.t3 a_27_47.t3 a_392_47.t3 VNB.t5 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15\n\
        X9 a_214_47.t1 TE_B.t0 VGND.t3 VNB.t3 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15\n\
        X10 a_392_47.t2 a_27_47.t2 Z.t2 VNB.t4 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15\n\
        X11 VGND.t0 A.t0 a_27_47.t1 VNB.t2 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15\n\
        R7 Z.n0 Z 593.145\n.ends\n";

    fn names(found: &[&Fet]) -> Vec<String> {
        found.iter().map(|fet| fet.name.clone()).collect()
    }

    #[test]
    fn the_rail_devices_of_ebufn_2_are_those_that_te_b_gates() {
        let all = fets(EBUFN, "sky130_fd_sc_hd__ebufn_2").unwrap();
        assert_eq!(all.len(), 12);
        assert_eq!(names(&devices(&all, "Z", "VPWR", true).unwrap()), ["X5", "X7"]);
        assert_eq!(names(&devices(&all, "Z", "VGND", false).unwrap()), ["X3", "X6"]);
        assert_eq!(all[5].current("xdut"), "@m.xdut.x5.msky130_fd_pr__pfet_01v8_hvt[id]");
    }

    #[test]
    fn a_device_on_the_rail_outside_the_stack_is_not_taken() {
        // X2 and X4 sit on VPWR but drive the inverters' nodes, never Z
        let all = fets(EBUFN, "sky130_fd_sc_hd__ebufn_2").unwrap();
        let found = names(&devices(&all, "Z", "VPWR", true).unwrap());
        assert!(!found.contains(&"X2".to_string()) && !found.contains(&"X4".to_string()));
    }

    #[test]
    fn the_kit_s_plain_names_give_the_same_stack() {
        let plain = ".subckt sky130_fd_sc_hd__ebufn_2 A TE_B VGND VNB VPB VPWR Z\n\
            X4 Z a_27_47# a_320_309# VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u\n\
            X6 VPWR TE_B a_320_309# VPB sky130_fd_pr__pfet_01v8_hvt w=940000u l=150000u\n\
            X2 VPWR TE_B a_214_47# VPB sky130_fd_pr__pfet_01v8_hvt w=640000u l=150000u\n.ends\n";
        let all = fets(plain, "sky130_fd_sc_hd__ebufn_2").unwrap();
        assert_eq!(names(&devices(&all, "Z", "VPWR", true).unwrap()), ["X6"]);
    }

    #[test]
    fn a_missing_subcircuit_stack_or_terminal_fails() {
        assert!(fets(EBUFN, "nokit_ebufn_2").is_err());
        let all = fets(EBUFN, "sky130_fd_sc_hd__ebufn_2").unwrap();
        assert!(devices(&all, "Y", "VPWR", true).is_err());
        let short = ".subckt cell Z VPWR\nX0 Z VPWR sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15\n.ends\n";
        assert!(fets(short, "cell").is_err());
    }
}
