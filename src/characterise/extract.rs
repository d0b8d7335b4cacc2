// Magic R and C extraction

use crate::profile::Profile;
use anyhow::{Context, Result, bail};
use rayon::prelude::*;
use std::path::{Path, PathBuf};
use std::process::Command;


pub fn netlist_path(root: &Path, full_name: &str) -> PathBuf {
    root.join("build/extracted").join(format!("{full_name}.spice"))
}

// the kit's own netlist of every cell of the library
pub fn kit_netlist_path(profile: &Profile) -> Result<PathBuf> {
    Ok(profile.kit_root()?.join("libs.ref").join(&profile.library).join("spice").join(format!("{}.spice", profile.library)))
}

pub fn run(root: &Path, profile: &Profile) -> Result<()> {
    let kit_netlist = crate::files::read(&kit_netlist_path(profile)?)?;
    profile.cells.par_iter().try_for_each(|cell| extract(root, profile, cell, &kit_netlist))?;
    println!("extract: {} cells written to build/extracted", profile.cells.len());
    access(root, profile)
}

// The card's default access resistance against the extracted network from the same device's terminal to its rail,
// for the first pfet on the primary power and the first nfet on the primary ground of every cell, written to
// the profile's access.csv. The test of nand2_1 holds the two within a factor of two.
fn access(root: &Path, profile: &Profile) -> Result<()> {
    let shipped = profile.shipped_liberty("tt_025C_1v80")?;
    let library = crate::liberty::parse::parse_file(&shipped)?;
    let header = crate::liberty::read::header(&library)?;
    let models = crate::files::read(&profile.fet_models()?)?;
    let mut text = String::from("cell,kind,instance,model,w_um,terminal,rail,card_ohm,layout_ohm,ratio\n");
    for cell in &profile.cells {
        let full_name = profile.full_name(cell);
        let structure = crate::liberty::read::cell(&library, &header, &full_name)?;
        let netlist = crate::files::read(&netlist_path(root, &full_name))?;
        for found in rail_access(&netlist, &models, &structure).with_context(|| format!("access resistance of {cell}"))? {
            let kind = if found.model.contains("pfet") { "pfet" } else { "nfet" };
            let over = if found.agrees() { "" } else { ", beyond a factor of 2" };
            println!(
                "  {cell} {kind} {} ({} um) to {}: card {:.1} ohm, layout {:.1} ohm, ratio {:.2}{over}",
                found.instance, found.width, found.rail, found.card_ohms, found.layout_ohms, found.ratio()
            );
            text += &format!(
                "{cell},{kind},{},{},{},{},{},{:.3},{:.3},{:.4}\n",
                found.instance, found.model, found.width, found.terminal, found.rail, found.card_ohms, found.layout_ohms, found.ratio()
            );
        }
    }
    crate::files::write(&crate::files::build(root, &profile.name).join("access.csv"), &text)
}

// the first pfet on the cell's primary power and the first nfet on its primary ground
pub fn rail_access(netlist: &str, models: &str, structure: &crate::liberty::Cell) -> Result<Vec<super::access::Access>> {
    let mut found = Vec::new();
    for (kind, pg_type) in [("pfet", "primary_power"), ("nfet", "primary_ground")] {
        let rail = structure.pg_pins.iter().find(|pin| pin.pg_type == pg_type).with_context(|| format!("{} has no {pg_type} pg_pin", structure.name))?;
        found.push(super::access::first_on_rail(netlist, models, kind, &rail.name)?);
    }
    Ok(found)
}

fn extract(root: &Path, profile: &Profile, cell: &str, kit_netlist: &str) -> Result<()> {
    let full_name = profile.full_name(cell);
    let (text, version) = magic(root, profile, cell, "extract_rc.tcl", &root.join("build/extracted/work").join(&full_name))?;

    // check and finish the netlist
    let expected = ports(kit_netlist, &full_name).with_context(|| format!("the kit's netlist has no subcircuit {full_name}"))?;
    let finished = finish(&text, &full_name, &expected)?;
    let header = format!(
        "* {full_name}: R and C extracted by valley-temp extract with templates/magic/extract_rc.tcl ({version})\n\
         * every resistor and capacitor that Magic gives is kept as it is\n\
         * {} FET instances written with nrd=0 nrs=0: the resistors above hold their diffusion and contact access\n",
        finished.fets
    );
    crate::files::write(&netlist_path(root, &full_name), &(header + &finished.text))?;
    Ok(())
}

// Run one of the project's Magic scripts on a cell's layout in an emptied work folder, and give back the netlist that
// it wrote and Magic's version.
pub fn magic(root: &Path, profile: &Profile, cell: &str, script: &str, folder: &Path) -> Result<(String, String)> {
    let full_name = profile.full_name(cell);
    let layout = profile.layout(cell)?;
    if folder.exists() {
        std::fs::remove_dir_all(folder)?;
    }
    std::fs::create_dir_all(folder)?;

    // run Magic
    let output = Command::new("magic")
        .args(["-dnull", "-noconsole", "-rcfile"])
        .arg(profile.magic_rc()?)
        .arg(root.join("templates/magic").join(script))
        .current_dir(folder)
        .env("VALLEY_LAYOUT", &layout)
        .env("VALLEY_CELL", &full_name)
        .stdin(std::process::Stdio::null())
        .output()
        .context("cannot start magic")?;
    let log = folder.join("magic.log");
    std::fs::write(&log, [output.stdout.as_slice(), output.stderr.as_slice()].concat())?;
    if !output.status.success() {
        bail!("magic failed on {cell} ({}); see {}", output.status, log.display());
    }
    let written = folder.join(format!("{full_name}.spice"));
    let text = crate::files::read(&written).with_context(|| format!("magic wrote no netlist of {cell}; see {}", log.display()))?;
    Ok((text, magic_version(&log)?))
}

fn magic_version(log: &Path) -> Result<String> {
    let text = crate::files::read(log)?;
    text.lines()
        .find_map(|line| line.strip_prefix("Magic ").and_then(|rest| rest.split(" - ").next()).map(|version| format!("Magic {version}")))
        .with_context(|| format!("{} names no Magic version", log.display()))
}

// the ports of a subcircuit, in order
pub fn ports(netlist: &str, name: &str) -> Option<Vec<String>> {
    let start = format!(".subckt {name} ");
    let mut lines = netlist.lines().skip_while(|line| !line.to_lowercase().starts_with(&start.to_lowercase()));
    let mut words: Vec<String> = lines.next()?.split_whitespace().skip(2).map(str::to_string).collect();
    for line in lines {
        match line.strip_prefix('+') {
            Some(rest) => words.extend(rest.split_whitespace().map(str::to_string)),
            None => break,
        }
    }
    Some(words)
}

#[derive(Debug)]
pub struct Finished {
    pub text: String,
    pub fets: usize,
}

// FET instance parameters that count the card's own access resistance, set to zero
const NO_ACCESS: [&str; 2] = ["nrd", "nrs"];

// the netlist with its ports checked and the card's access resistance turned off
pub fn finish(text: &str, name: &str, expected: &[String]) -> Result<Finished> {
    let found = ports(text, name).with_context(|| format!("the extracted netlist has no subcircuit {name}"))?;
    if found != expected {
        bail!("the extracted {name} has ports {found:?}, and the kit's netlist {expected:?}");
    }
    if !text.lines().any(|line| line.trim() == ".ends") {
        bail!("the extracted {name} has no .ends");
    }
    if !text.lines().any(|line| line.starts_with(['X', 'x', 'M', 'm'])) {
        bail!("the extracted {name} holds no transistor");
    }
    if !text.lines().any(|line| line.starts_with(['R', 'r'])) {
        bail!("the extracted {name} holds no resistor, so its access resistance would be lost with nrd=0 nrs=0");
    }
    let mut fets = 0;
    let mut lines = Vec::new();
    for line in text.lines() {
        let words: Vec<&str> = line.split_whitespace().collect();
        if line.contains('#') && !line.starts_with('*') {
            bail!("the extracted {name} has a node name with '#', which the stage keeps out so that no reader that takes '#' as special meets one: {line:?}");
        }
        if line.starts_with(['X', 'x']) && is_fet(&words) {
            fets += 1;
            let mut kept: Vec<&str> = words.into_iter().filter(|word| !NO_ACCESS.iter().any(|key| word.to_lowercase().starts_with(&format!("{key}=")))).collect();
            kept.extend(["nrd=0", "nrs=0"]);
            lines.push(kept.join(" "));
            continue;
        }
        lines.push(line.to_string());
    }
    Ok(Finished { text: in_order(&lines).join("\n") + "\n", fets })
}

// Magic writes the coupling capacitors between ports in an order that changes from run to run, numbered as written,
// and names the two nodes of one capacitor in either order. Each capacitor's nodes are put in order, each run of
// capacitor lines is sorted by its nodes and value and given its names back in order, so that one layout always gives
// the same netlist text, cache keys and run name.
pub fn in_order(lines: &[String]) -> Vec<String> {
    let is_capacitor = |line: &String| line.starts_with(['C', 'c']) && line.split_whitespace().count() >= 4;
    let mut ordered = Vec::new();
    let mut rest = lines;
    while !rest.is_empty() {
        let count = rest.iter().take_while(|line| is_capacitor(line)).count();
        if count == 0 {
            ordered.push(rest[0].clone());
            rest = &rest[1..];
            continue;
        }
        let (run, after) = rest.split_at(count);
        let split = |line: &String| {
            let words: Vec<&str> = line.split_whitespace().collect();
            let (first, second) = if words[1] <= words[2] { (words[1], words[2]) } else { (words[2], words[1]) };
            (words[0].to_string(), format!("{first} {second} {}", words[3..].join(" ")))
        };
        let mut names: Vec<String> = run.iter().map(|line| split(line).0).collect();
        names.sort_by_key(|name| (name.len(), name.clone()));
        let mut bodies: Vec<String> = run.iter().map(|line| split(line).1).collect();
        bodies.sort();
        ordered.extend(names.into_iter().zip(bodies).map(|(name, body)| format!("{name} {body}")));
        rest = after;
    }
    ordered
}

// an instance of one of the kit's FET subcircuits
pub fn is_fet(words: &[&str]) -> bool {
    let model = super::access::model_at(words).map(|at| words[at].to_lowercase());
    model.is_some_and(|model| model.contains("__nfet_") || model.contains("__pfet_"))
}

#[cfg(test)]
mod tests {
    use super::*;

    const NETLIST: &str = "* test\n.subckt inv A VGND VNB VPB VPWR Y\nX0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15\n\
                           R0 Y Y.n0 0.0213\nR1 A A.n0 12.5\n.ends\n";

    fn expected() -> Vec<String> {
        ["A", "VGND", "VNB", "VPB", "VPWR", "Y"].map(String::from).to_vec()
    }

    #[test]
    fn capacitors_written_in_another_order_give_the_same_netlist() {
        let one = NETLIST.replace("R0 Y", "C0 A Y 0.085f\nC1 VPWR Y 0.21f\nC2 VPWR A 0.048f\nR0 Y");
        let other = NETLIST.replace("R0 Y", "C0 VPWR A 0.048f\nC1 A Y 0.085f\nC2 VPWR Y 0.21f\nR0 Y");
        let (one, other) = (finish(&one, "inv", &expected()).unwrap(), finish(&other, "inv", &expected()).unwrap());
        assert_eq!(one.text, other.text);
        assert!(one.text.contains("C0 A VPWR 0.048f\nC1 A Y 0.085f\nC2 VPWR Y 0.21f\nR0 Y"), "{}", one.text);

        // the nodes of one capacitor named the other way round
        let turned = NETLIST.replace("R0 Y", "C0 Y A 0.085f\nC1 A VPWR 0.048f\nC2 Y VPWR 0.21f\nR0 Y");
        assert_eq!(finish(&turned, "inv", &expected()).unwrap().text, one.text);
    }

    #[test]
    fn small_resistors_are_kept_as_they_are() {
        let finished = finish(NETLIST, "inv", &expected()).unwrap();
        assert!(finished.text.contains("R0 Y Y.n0 0.0213\n"));
        assert!(finished.text.contains("R1 A A.n0 12.5\n"));
    }

    #[test]
    fn every_fet_is_written_without_the_card_access() {
        let given = NETLIST.replace("l=0.15\n", "l=0.15 nrs=0.2\nX1 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15\nX2 a b c sky130_fd_pr__diode w=1\n");
        let finished = finish(&given, "inv", &expected()).unwrap();
        assert_eq!(finished.fets, 2);
        assert!(finished.text.contains("X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nrd=0 nrs=0\n"), "{}", finished.text);
        assert!(finished.text.contains("X1 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 nrd=0 nrs=0\n"));
        assert!(finished.text.contains("X2 a b c sky130_fd_pr__diode w=1\n"));
        assert!(!finished.text.contains("nrs=0.2"));
    }

    #[test]
    fn a_hash_in_a_node_name_fails_on_a_fet_line_too() {
        let hashed = NETLIST.replace("X0 Y A VGND", "X0 Y A#1 VGND");
        assert!(finish(&hashed, "inv", &expected()).unwrap_err().to_string().contains("'#'"));
    }

    #[test]
    fn a_netlist_without_a_resistor_fails() {
        let bare = NETLIST.replace("R0 Y Y.n0 0.0213\nR1 A A.n0 12.5\n", "");
        assert!(finish(&bare, "inv", &expected()).unwrap_err().to_string().contains("no resistor"));
    }

    #[test]
    fn other_port_order_fails() {
        let mut other = expected();
        other.swap(0, 5);
        assert!(finish(NETLIST, "inv", &other).unwrap_err().to_string().contains("ports"));
    }

    #[test]
    fn a_netlist_without_the_cell_fails() {
        assert!(finish(NETLIST, "nand", &expected()).is_err());
        assert!(finish(&NETLIST.replace(".ends\n", ""), "inv", &expected()).is_err());
    }

    #[test]
    fn ports_follow_continuation_lines() {
        let text = ".subckt mux A0 A1\n+ S VGND\n+ X\nX0 a b c d e\n.ends\n";
        assert_eq!(ports(text, "mux").unwrap(), ["A0", "A1", "S", "VGND", "X"]);
    }
}
