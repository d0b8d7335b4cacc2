// The output devices of a cell's extracted netlist and their sizes

use anyhow::{Result, bail};

pub const NFET: &str = "sky130_fd_pr__nfet_01v8";
pub const PFET: &str = "sky130_fd_pr__pfet_01v8_hvt";

// one FET size of a cell, in the netlist's own units
#[derive(Clone, Debug, PartialEq)]
pub struct Size {
    pub model: String,
    pub w: f64,
    pub l: f64,
    // instances of this size on the output, and of the model on the output
    pub count: usize,
    pub on_output: usize,
}

// the net of an extracted node: Magic names the pieces of a net NET.tN
fn net(node: &str) -> &str {
    node.split_once('.').map_or(node, |(net, _)| net)
}

fn parameter(words: &[&str], name: &str) -> Option<f64> {
    words.iter().find_map(|word| word.strip_prefix(name).and_then(|rest| rest.strip_prefix('='))).and_then(|value| value.parse().ok())
}

// The most common size of each model among the FETs whose drain or source lies on the output, the wider of equals.
pub fn output_sizes(netlist: &str, output: &str, models: &[&str]) -> Result<Vec<Size>> {
    let mut found = Vec::new();
    for model in models {
        let mut counts: Vec<(f64, f64, usize)> = Vec::new();
        for line in netlist.lines().filter(|line| line.starts_with(['X', 'x'])) {
            let words: Vec<&str> = line.split_whitespace().collect();
            if words.len() < 6 || words[5] != *model {
                continue;
            }
            if net(words[1]) != output && net(words[3]) != output {
                continue;
            }
            let (Some(w), Some(l)) = (parameter(&words, "w"), parameter(&words, "l")) else { bail!("a FET line gives no w or l: {line}") };
            match counts.iter_mut().find(|(known_w, known_l, _)| *known_w == w && *known_l == l) {
                Some(count) => count.2 += 1,
                None => counts.push((w, l, 1)),
            }
        }
        let on_output = counts.iter().map(|count| count.2).sum();
        let most = counts.iter().copied().fold(None, |best: Option<(f64, f64, usize)>, count| match best {
            Some(known) if (known.2, known.0) >= (count.2, count.0) => Some(known),
            _ => Some(count),
        });
        let Some((w, l, count)) = most else { bail!("no {model} has its drain or source on {output}") };
        found.push(Size { model: model.to_string(), w, l, count, on_output });
    }
    Ok(found)
}

// every distinct size, as instance lines on one supply node: the gate and drain at the supply for the nfet, at
// ground for the pfet, so that |Vgs| = |Vds| = Vdd and Vbs = 0
pub fn instances(sizes: &[Size]) -> Vec<String> {
    sizes
        .iter()
        .enumerate()
        .map(|(index, size)| {
            let nodes = if size.model.contains("pfet") { "0 0 supply supply" } else { "supply supply 0 0" };
            format!("xd{index} {nodes} {} w={} l={} nrd=0 nrs=0", size.model, size.w, size.l)
        })
        .collect()
}

#[cfg(test)]
mod tests {
    use super::*;

    const NETLIST: &str = "\
X0 VPWR.t1 A.t1 Y.t1 VPB.t0 sky130_fd_pr__pfet_01v8_hvt ad=0.26 pd=2.52 as=0.135 ps=1.27 w=1 l=0.15 nrd=0 nrs=0
X1 Y.t2 A.t0 a_113_47.t0 VNB.t0 sky130_fd_pr__nfet_01v8 ad=0.169 pd=1.82 as=0.08775 ps=0.92 w=0.65 l=0.15 nrd=0 nrs=0
X2 a_113_47.t1 B.t0 VGND.t0 VNB.t1 sky130_fd_pr__nfet_01v8 ad=0.08775 pd=0.92 as=0.169 ps=1.82 w=0.42 l=0.15 nrd=0 nrs=0
X3 Y.t0 B.t1 VPWR.t0 VPB.t1 sky130_fd_pr__pfet_01v8_hvt ad=0.135 pd=1.27 as=0.26 ps=2.52 w=0.79 l=0.15 nrd=0 nrs=0
X4 YB.t0 B.t1 VPWR.t0 VPB.t1 sky130_fd_pr__pfet_01v8_hvt w=5 l=0.15 nrd=0 nrs=0
R0 Y Y.t1 12.5
";

    #[test]
    fn the_output_devices_are_the_fets_on_the_output_net_the_wider_of_equals() {
        let found = output_sizes(NETLIST, "Y", &[NFET, PFET]).unwrap();
        assert_eq!(found[0], Size { model: NFET.into(), w: 0.65, l: 0.15, count: 1, on_output: 1 });
        assert_eq!(found[1], Size { model: PFET.into(), w: 1.0, l: 0.15, count: 1, on_output: 2 });

        // the more common size wins over the wider one, in either order of the lines
        let more = format!("{NETLIST}X5 VPWR.t2 A.t2 Y.t3 VPB.t2 {PFET} w=0.79 l=0.15\n");
        assert_eq!(output_sizes(&more, "Y", &[PFET]).unwrap()[0].w, 0.79);
        let reversed: String = more.lines().rev().map(|line| format!("{line}\n")).collect();
        assert_eq!(output_sizes(&reversed, "Y", &[PFET]).unwrap()[0].w, 0.79);
        let reversed: String = NETLIST.lines().rev().map(|line| format!("{line}\n")).collect();
        assert_eq!(output_sizes(&reversed, "Y", &[PFET]).unwrap()[0].w, 1.0);
    }

    #[test]
    fn an_output_without_a_device_or_a_line_without_a_size_fails() {
        assert!(output_sizes(NETLIST, "Z", &[NFET]).unwrap_err().to_string().contains("no sky130_fd_pr__nfet_01v8"));
        let garbled = NETLIST.replace("w=0.65 l=0.15", "l=0.15");
        assert!(output_sizes(&garbled, "Y", &[NFET]).unwrap_err().to_string().contains("no w or l"));
    }

    #[test]
    fn each_size_gets_its_own_instance_and_bias() {
        let sizes = output_sizes(NETLIST, "Y", &[NFET, PFET]).unwrap();
        assert_eq!(
            instances(&sizes),
            ["xd0 supply supply 0 0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nrd=0 nrs=0", "xd1 0 0 supply supply sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 nrd=0 nrs=0"]
        );
    }
}
