// Pin capacitance of extracted cells

use std::path::{Path, PathBuf};
use valley_temp::characterise::capacitance::{self, Kind, PinCapacitance};
use valley_temp::characterise::plan;
use valley_temp::characterise::planned::{CellPlan, Plan};
use valley_temp::liberty;
use valley_temp::profile::{Corner, Profile, Temperatures};

const FIXED: f64 = 5e-15;

fn project() -> PathBuf {
    PathBuf::from(env!("CARGO_MANIFEST_DIR"))
}

// a root of its own with the project's templates and one cell extracted, at 1.80 V and 25 C
fn extracted(cell: &str) -> (tempfile::TempDir, Profile) {
    let folder = tempfile::tempdir().unwrap();
    let root = folder.path();
    for templates in ["templates/spice", "templates/magic"] {
        std::fs::create_dir_all(root.join(templates)).unwrap();
        for entry in std::fs::read_dir(project().join(templates)).unwrap() {
            let entry = entry.unwrap();
            std::fs::copy(entry.path(), root.join(templates).join(entry.file_name())).unwrap();
        }
    }
    let profile = Profile {
        name: "capacitance".into(),
        kit: "sky130A".into(),
        library: "sky130_fd_sc_hd".into(),
        process: "tt".into(),
        cells: vec![cell.into()],
        supplies: vec![1.8],
        kit_corners: vec![],
        temperatures: Temperatures { fit: vec![25.0], held_out: vec![], fine_step: 15.0 },
        corners: vec![],
        designs: Default::default(),
        study: Default::default(),
    };
    valley_temp::characterise::extract::run(root, &profile).unwrap();
    (folder, profile)
}

// add a fixed capacitor from a node to ground in a session template
fn add_fixed(root: &Path, template: &str, node: &str) {
    let path = root.join("templates/spice").join(template);
    let text = std::fs::read_to_string(&path).unwrap();
    let added = text.replace("xdut {nodes} {cell}\n", &format!("xdut {{nodes}} {{cell}}\ncfixed {node} 0 5f\n"));
    assert_ne!(added, text, "{template} has no xdut line");
    std::fs::write(&path, added).unwrap();
}

// every pin of the plan at every corner, with its cost
fn measure_all(root: &Path, plan: &Plan) -> anyhow::Result<(Vec<PinCapacitance>, capacitance::Cost)> {
    let (benches, requests) = capacitance::requests(root, plan)?;
    capacitance::measure_points(root, &benches, &requests)
}

fn measure(root: &Path, plan: &Plan) -> (Vec<PinCapacitance>, capacitance::Cost) {
    let (found, cost) = measure_all(root, plan).unwrap();
    show(&found);
    (found, cost)
}

fn found<'a>(all: &'a [PinCapacitance], pin: &str) -> &'a PinCapacitance {
    all.iter().find(|found| found.pin == pin).unwrap_or_else(|| panic!("no capacitance of {pin}: {all:?}"))
}

fn show(all: &[PinCapacitance]) {
    for found in all {
        println!(
            "  {} {:?} at {}: rise {:.4} fF ({}), fall {:.4} fF ({})",
            found.pin, found.kind, found.corner, found.rise * 1e15, capacitance::state_text(&found.rise_state), found.fall * 1e15,
            capacitance::state_text(&found.fall_state)
        );
    }
}

// each edge of a pin with the fixed capacitor against the same edge without it
fn check_fixed(before: &PinCapacitance, after: &PinCapacitance) {
    for (edge, without, with) in [("rise", before.rise, after.rise), ("fall", before.fall, after.fall)] {
        let added = with - without;
        println!("  {} {edge}: {:.4} fF without, {:.4} fF with 5 fF added, difference {:.4} fF", before.pin, without * 1e15, with * 1e15, added * 1e15);
        assert!((added - FIXED).abs() <= 0.01 * FIXED, "{} {edge}: a fixed 5 fF adds {:.4} fF", before.pin, added * 1e15);
    }
}

#[test]
fn a_fixed_capacitor_on_nand2_1_a_adds_its_own_value() {
    println!("nand2_1 at 1.80 V, 25 C, as it is and with 5 fF from A to ground");
    let (folder, profile) = extracted("nand2_1");
    let root = folder.path();
    let plan = plan::outline(root, &profile).unwrap();
    let (before, cost) = measure(root, &plan);
    assert_eq!(cost.points, 4);

    add_fixed(root, "pin_cap.sp", "a");
    let (after, _) = measure(root, &plan);
    check_fixed(found(&before, "A"), found(&after, "A"));

    // B sees the fixed capacitor only through A's source
    let (b_before, b_after) = (found(&before, "B"), found(&after, "B"));
    assert!((b_after.rise - b_before.rise).abs() <= 0.01 * FIXED && (b_after.fall - b_before.fall).abs() <= 0.01 * FIXED);
}

#[test]
fn a_transient_that_does_not_settle_fails_after_the_last_doubling() {
    println!("nand2_1 loaded with 1 nF, which no window of the bench lets it charge");
    let (folder, profile) = extracted("nand2_1");
    let root = folder.path();
    let mut plan = plan::outline(root, &profile).unwrap();
    plan.cells[0].loads[0] = 1e-9;
    let error = measure_all(root, &plan).unwrap_err().to_string();
    println!("  {error}");
    assert!(error.contains("2 capacitance points failed"), "{error}");
    assert!(error.contains("nand2_1 A (B=1) at tt_025C_1v80") && error.contains("nand2_1 B (A=1) at tt_025C_1v80"), "{error}");
    let sessions: std::collections::BTreeSet<String> = std::fs::read_dir(root.join("build/capacitance/runs"))
        .unwrap()
        .map(|entry| entry.unwrap().file_name().to_string_lossy().into_owned())
        .map(|name| name.rsplit_once("-p").map_or(name.clone(), |(attempt, _)| attempt.to_string()))
        .collect();
    let expected: std::collections::BTreeSet<String> = (0..=valley_temp::characterise::bench::DOUBLINGS).map(|attempt| format!("capacitance-nand2_1-a{attempt}")).collect();
    assert_eq!(sessions, expected);
}

// ebufn_2 as the shipped Liberty file gives it, with the kit's first slew and load of Z
fn ebufn_2(root: &Path, profile: &Profile) -> Plan {
    let library = liberty::parse::parse_file(&profile.shipped_liberty("tt_025C_1v80").unwrap()).unwrap();
    let header = liberty::read::header(&library).unwrap();
    let full_name = profile.full_name("ebufn_2");
    let structure = liberty::read::cell(&library, &header, &full_name).unwrap();
    let z = structure.pins.iter().find(|pin| pin.name == "Z").unwrap();
    assert_eq!(z.three_state.as_deref(), Some("(TE_B)"));
    let index = z.timing.iter().find(|timing| timing.related_pin == "A").unwrap();
    let netlist = valley_temp::characterise::extract::netlist_path(Path::new(""), &full_name);
    let text = std::fs::read_to_string(root.join(&netlist)).unwrap();
    let cell = CellPlan {
        name: "ebufn_2".into(),
        full_name: full_name.clone(),
        ports: valley_temp::characterise::extract::ports(&text, &full_name).unwrap(),
        netlist,
        netlist_sha256: valley_temp::files::sha256(&text),
        slews: index.slews.clone(),
        loads: index.loads.clone(),
        arcs: vec![],
        structure,
    };
    Plan { profile: profile.clone(), header, corners: vec![Corner::new("tt", 1.8, 25.0)], checked: vec![], cells: vec![cell], axes: vec![] }
}

#[test]
fn ebufn_2_z_with_te_b_high_takes_a_fixed_capacitor_at_its_own_value() {
    println!("ebufn_2 at 1.80 V, 25 C: inputs, and Z driven with TE_B high, as it is and with 5 fF from Z to ground");
    let (folder, profile) = extracted("ebufn_2");
    let root = folder.path();
    let plan = ebufn_2(root, &profile);
    let (before, cost) = measure(root, &plan);
    // A and TE_B under two states each, and Z under A's two states
    assert_eq!(cost.points, 6);
    let z = found(&before, "Z");
    assert_eq!(z.kind, Kind::ThreeState);
    assert!(z.rise_state["TE_B"] && z.fall_state["TE_B"], "{z:?}");
    assert_eq!((found(&before, "A").kind, found(&before, "TE_B").kind), (Kind::Input, Kind::Input));

    add_fixed(root, "tristate_cap.sp", "z");
    let (after, _) = measure(root, &plan);
    check_fixed(z, found(&after, "Z"));
    assert_eq!(found(&before, "A"), found(&after, "A"));
}
