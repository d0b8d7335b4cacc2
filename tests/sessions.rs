// Magic and ngspice on an extracted nand2_1

use std::collections::BTreeMap;
use std::path::{Path, PathBuf};
use valley_temp::characterise::bench::{self, CellBench, Kind, Mode, Point};
use valley_temp::characterise::devices;
use valley_temp::characterise::plan;
use valley_temp::characterise::planned::Plan;
use valley_temp::profile::{Profile, Temperatures};
use valley_temp::spice::{self, session};
use valley_temp::study::threshold;

fn project() -> PathBuf {
    PathBuf::from(env!("CARGO_MANIFEST_DIR"))
}

// a root of its own with the project's templates, one cell extracted and planned at one corner
fn prepare(temperatures: &[f64]) -> (tempfile::TempDir, Plan) {
    let (folder, profile) = extracted(temperatures);
    let plan = plan::run(folder.path(), &profile).unwrap();
    (folder, plan)
}

fn extracted(temperatures: &[f64]) -> (tempfile::TempDir, Profile) {
    extracted_cell("nand2_1", 1.8, temperatures)
}

fn extracted_cell(cell: &str, vdd: f64, temperatures: &[f64]) -> (tempfile::TempDir, Profile) {
    let folder = tempfile::tempdir().unwrap();
    let root = folder.path();
    copy_templates(root);
    let profile = profile_of("sessions", &[cell], vdd, temperatures);
    valley_temp::characterise::extract::run(root, &profile).unwrap();
    (folder, profile)
}

// a studied profile of the tt section at one supply
fn profile_of(name: &str, cells: &[&str], vdd: f64, temperatures: &[f64]) -> Profile {
    Profile {
        name: name.into(),
        kit: "sky130A".into(),
        library: "sky130_fd_sc_hd".into(),
        process: "tt".into(),
        cells: cells.iter().map(|cell| cell.to_string()).collect(),
        supplies: vec![vdd],
        kit_corners: vec![],
        temperatures: Temperatures { fit: temperatures.to_vec(), held_out: vec![], fine_step: 15.0 },
        corners: vec![],
        designs: Default::default(),
        study: Default::default(),
    }
}

fn copy_templates(root: &Path) {
    for folder in ["templates/spice", "templates/magic"] {
        std::fs::create_dir_all(root.join(folder)).unwrap();
        for entry in std::fs::read_dir(project().join(folder)).unwrap() {
            let entry = entry.unwrap();
            std::fs::copy(entry.path(), root.join(folder).join(entry.file_name())).unwrap();
        }
    }
}

fn point(temp: f64, b: bool) -> Point {
    Point {
        related: "A".into(),
        pin: "Y".into(),
        positive: false,
        levels: BTreeMap::from([("B".to_string(), b)]),
        vdd: 1.8,
        temp,
        slew: 53.1329e-12,
        load: 5.89873e-15,
        window: 1e-9,
        kind: Default::default(),
    }
}

fn figures(lines: &[spice::result::Line], job: usize) -> BTreeMap<String, Option<f64>> {
    lines.iter().find(|line| line.job == job).unwrap().values.iter().cloned().collect()
}

#[test]
fn the_card_access_of_nand2_1_lies_within_a_factor_of_two_of_the_layout() {
    println!("card access resistance against the extracted network of nand2_1");
    let (folder, profile) = extracted(&[25.0]);
    let full_name = profile.full_name("nand2_1");
    let netlist = std::fs::read_to_string(valley_temp::characterise::extract::netlist_path(folder.path(), &full_name)).unwrap();
    let models = std::fs::read_to_string(profile.fet_models().unwrap()).unwrap();
    let library = valley_temp::liberty::parse::parse_file(&profile.shipped_liberty("tt_025C_1v80").unwrap()).unwrap();
    let header = valley_temp::liberty::read::header(&library).unwrap();
    let structure = valley_temp::liberty::read::cell(&library, &header, &full_name).unwrap();
    let found = valley_temp::characterise::extract::rail_access(&netlist, &models, &structure).unwrap();
    assert_eq!(found.len(), 2);
    for access in &found {
        println!("  {} {} to {}: card {:.1} ohm, layout {:.1} ohm", access.instance, access.model, access.rail, access.card_ohms, access.layout_ohms);
        assert!(access.agrees(), "{access:?}");
    }
    assert!(found[0].model.contains("pfet") && found[1].model.contains("nfet"), "{found:?}");

    // every FET is written without the card's own access
    let fets: Vec<&str> = netlist.lines().filter(|line| line.starts_with('X') && line.contains("fet_")).collect();
    assert_eq!(fets.len(), 4);
    assert!(fets.iter().all(|line| line.ends_with(" nrd=0 nrs=0")), "{fets:?}");
}

#[test]
fn an_in_session_temperature_matches_a_fresh_temp_deck() {
    println!("in-session option temp against a fresh .temp deck");
    let (folder, plan) = prepare(&[25.0]);
    let root = folder.path();
    let bench = CellBench::new(root, &plan, &plan.cells[0]).unwrap();

    // one session that first runs hot and then changes to cold
    let hot = bench.block(&point(125.0, true)).unwrap();
    let cold = bench.block(&point(-40.0, true)).unwrap();
    let deck = bench.deck("in-session", &[hot, cold.clone()]);
    let in_session = session::run(&root.join("build/runs/in-session"), &deck, 2, &|| {}).unwrap();

    // a fresh deck whose temperature is set by .temp alone
    let alone = cold.replace("option temp=-40\n", "");
    assert_ne!(alone, cold, "the point block no longer sets option temp");
    let fresh_deck = bench.deck("fresh", &[alone]).replace(".control", ".temp -40\n.control");
    let fresh = session::run(&root.join("build/runs/fresh"), &fresh_deck, 1, &|| {}).unwrap();

    let first = figures(&in_session.lines, 1);
    let second = figures(&fresh.lines, 0);
    for name in ["delay_first", "delay_second", "slew_first", "slew_second"] {
        let (a, b) = (first[name].unwrap(), second[name].unwrap());
        println!("  {name}: {a:e} s in session, {b:e} s fresh");
        assert!((a - b).abs() <= 1e-3 * b.abs(), "{name}: {a} in session against {b} fresh");
    }
    let hot_delay = figures(&in_session.lines, 0)["delay_first"].unwrap();
    assert!((hot_delay - first["delay_first"].unwrap()).abs() > 1e-3 * hot_delay, "125 C and -40 C gave the same delay");
}

// the B1 to Y output rise of a2bb2oi_1 at 1.20 V and 125 C, A1_N=1 A2_N=0 B2=1
fn b1_point(window: f64) -> Point {
    Point {
        related: "B1".into(),
        pin: "Y".into(),
        positive: false,
        levels: BTreeMap::from([("A1_N".to_string(), true), ("A2_N".to_string(), false), ("B2".to_string(), true)]),
        vdd: 1.2,
        temp: 125.0,
        slew: 53.13e-12,
        load: 1.138e-15,
        window,
        kind: Default::default(),
    }
}

#[test]
fn the_table_edge_of_a2bb2oi_1_starts_from_its_operating_point() {
    println!("a2bb2oi_1 B1 to Y rise at 1.20 V, 125 C: the tables' deck against a deck of its own");
    let (folder, profile) = extracted_cell("a2bb2oi_1", 1.2, &[125.0]);
    let root = folder.path();
    let plan = plan::outline(root, &profile).unwrap();
    let cell = &plan.cells[0];
    let bench = CellBench::new(root, &plan, cell).unwrap();
    let point = b1_point(2e-9);
    let table = bench::measure(root, std::slice::from_ref(&bench), &[(0, point.clone())], Mode::Simulate, "tables").unwrap();
    let table_delay = table[0].delay_rise.unwrap();

    // B1 falls from the operating point of the side state, in a deck written here
    let vdd = point.vdd;
    let ramp = bench.ramp(point.slew, false);
    let cards = spice::model_cards(&plan.profile.model_library().unwrap(), "tt", &bench.netlist_text).unwrap();
    let nodes: Vec<String> = cell.ports.iter().map(|port| spice::node(port)).collect();
    let own = |b1: &str| {
        format!(
            "* B1 to Y of a2bb2oi_1\n{}\n.include \"{}\"\nxdut {} {}\nvvpwr vpwr 0 {vdd}\nvvpb vpb 0 {vdd}\nvvgnd vgnd 0 0\nvvnb vnb 0 0\n\
             va1_n a1_n 0 {vdd}\nva2_n a2_n 0 0\nvb2 b2 0 {vdd}\nvb1 b1 0 pwl({b1})\ncload y 0 1.138f\n.option {}\n.temp 125\n.control\n\
             echo \"VALLEY loaded\"\ntran 5e-13 4e-9 0 5e-12\nmeas tran delay trig v(b1) val={} fall=1 targ v(y) val={} rise=1\n\
             echo \"RESULT job=0 delay=$&delay\"\nquit\n.endc\n.end\n",
            cards.join("\n"), bench.netlist.display(), nodes.join(" "), cell.full_name, spice::SETTINGS.options(), vdd / 2.0, vdd / 2.0
        )
    };
    let settled = own(&format!("0 {vdd} 50p {vdd} {:e} 0", 50e-12 + ramp));
    let found = session::run(&root.join("build/runs/settled"), &settled, 1, &|| {}).unwrap();
    let settled_delay = figures(&found.lines, 0)["delay"].unwrap();

    // the same edge 1 ns after B1 rose, as a two-edge transient gives it
    let rise = bench.ramp(point.slew, true);
    let followed = own(&format!("0 0 50p 0 {:e} {vdd} {:e} {vdd} {:e} 0", 50e-12 + rise, 1.05e-9 + rise, 1.05e-9 + rise + ramp));
    let found = session::run(&root.join("build/runs/followed"), &followed, 1, &|| {}).unwrap();
    let followed_delay = figures(&found.lines, 0)["delay"].unwrap();
    println!("  tables {:.3} ps, from the operating point {:.3} ps, 1 ns after the opposite edge {:.3} ps", table_delay * 1e12, settled_delay * 1e12, followed_delay * 1e12);
    // within a tenth of the accuracy bound, as the convergence study holds the decks' time step
    assert!((table_delay - settled_delay).abs() <= 5e-3 * settled_delay, "the tables' edge does not start from the operating point");
    assert!((followed_delay - settled_delay).abs() > 1e-2 * settled_delay, "at this point a followed edge cannot be told from a settled one");
}

#[test]
fn halving_each_tolerance_at_one_point_moves_no_figure_past_a_tenth_of_the_bound() {
    println!("convergence of the decks' settings at one point of nand2_1");
    let (folder, plan) = prepare(&[25.0]);
    let root = folder.path();
    let points = valley_temp::characterise::convergence::points(&plan).unwrap();
    let outcome = valley_temp::characterise::convergence::study(root, &plan, &points[..1], spice::SETTINGS, "one", false).unwrap();
    for (knob, found) in &outcome.knobs {
        println!("  {knob} halved: {} {:?} {:.4} ps to {:.4} ps, {:.2} of the limit", found.label, found.form, found.base * 1e12, found.moved * 1e12, found.ratio());
    }
    assert!(outcome.holds());
}

#[test]
fn the_fet_models_alone_give_the_whole_section_result() {
    println!("FET model files against the whole tt section");
    let (folder, plan) = prepare(&[25.0]);
    let root = folder.path();
    let bench = CellBench::new(root, &plan, &plan.cells[0]).unwrap();
    let block = bench.block(&point(25.0, true)).unwrap();
    let trimmed = bench.deck("trimmed", &[block.clone()]);
    assert!(!trimmed.contains("models_diodes"), "the trimmed deck loads the diode models");
    let library = plan.profile.model_library().unwrap();
    let whole_cards = spice::section(&library, "tt").unwrap();
    let start = trimmed.find(".param MC_MM_SWITCH").unwrap();
    let end = trimmed.find(".include \"").map(|at| trimmed[at..].find("models_fet.spice\"").unwrap() + at).unwrap();
    let end = end + trimmed[end..].find('\n').unwrap();
    let whole = format!("{}{}{}", &trimmed[..start], whole_cards.join("\n"), &trimmed[end..]);
    assert!(whole.contains("models_diodes"), "the whole deck lacks the diode models");
    let a = session::run(&root.join("build/runs/trimmed"), &trimmed, 1, &|| {}).unwrap();
    let b = session::run(&root.join("build/runs/whole"), &whole, 1, &|| {}).unwrap();
    for name in ["delay_first", "delay_second", "slew_first", "slew_second"] {
        let (x, y) = (figures(&a.lines, 0)[name].unwrap(), figures(&b.lines, 0)[name].unwrap());
        println!("  {name}: {x:e} s trimmed, {y:e} s whole");
        assert!((x - y).abs() <= 1e-4 * y.abs(), "{name}: {x} trimmed against {y} whole");
    }
}

#[test]
fn the_kit_cards_of_plain_fets_are_the_fet_files_of_the_section() {
    println!("model cards of a netlist of nfet_01v8 and pfet_01v8_hvt under the kit's tt section");
    let profile = Profile::read(&project().join("profiles/sample.toml")).unwrap();
    let library = profile.model_library().unwrap();
    let netlist = "X0 a b c d sky130_fd_pr__nfet_01v8 w=1 l=0.15\nX1 a b c d sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15\n";
    let cards = spice::model_cards(&library, "tt", netlist).unwrap();
    let folder = library.parent().unwrap().join("continuous");
    let mut expected: Vec<String> = ["MC_MM_SWITCH=0", "MC_PR_SWITCH=0", "corner_factor=1", "process_mc_factor=1", "mismatch_factor=1"].iter().map(|value| format!(".param {value}")).collect();
    for file in ["parameters_fet_tt.spice", "parameters_res_nom.spice", "parameters_cap_nom.spice", "models_global.spice", "models_fet.spice"] {
        expected.push(format!(".include \"{}\"", folder.join(file).display()));
    }
    assert_eq!(cards, expected);
    println!("  {} cards, the last {}", cards.len(), cards[cards.len() - 1]);
}

// the cards' result on the extracted sdfrtp_4, or an error that names what the cards lack
fn run_sdfrtp_4(root: &Path, name: &str, deck: &str, device: &str) -> Result<session::Outcome, String> {
    let folder = root.join("build/runs").join(name);
    let outcome = session::run(&folder, deck, 1, &|| {});
    let log = ["ngspice.log", "ngspice.err"].map(|file| std::fs::read_to_string(folder.join(file)).unwrap_or_default()).join("\n");
    let unknown: Vec<&str> = log.lines().filter(|line| line.contains("unknown subckt")).collect();
    if unknown.iter().any(|line| line.contains(device)) {
        return Err(format!("the {name} cards do not define {device}; ngspice reports {:?}", unknown[0]));
    }
    outcome.map_err(|error| format!("the {name} session failed: {error:#}\n{log}"))
}

#[test]
fn the_fet_subset_of_sdfrtp_4_loads_its_special_nfet_and_gives_the_whole_section_result() {
    println!("sdfrtp_4 under the FET subset with the corner file's special nfet against the whole tt section");
    let device = "sky130_fd_pr__special_nfet_01v8";
    let (folder, profile) = extracted_cell("sdfrtp_4", 1.8, &[25.0]);
    let root = folder.path();
    let full_name = profile.full_name("sdfrtp_4");
    let netlist = valley_temp::characterise::extract::netlist_path(root, &full_name);
    let text = std::fs::read_to_string(&netlist).unwrap();
    assert!(spice::devices(&text).contains(device), "the extracted sdfrtp_4 no longer uses {device}");

    // the subset defines the device
    let library = profile.model_library().unwrap();
    let subset = spice::model_cards(&library, &profile.process, &text).unwrap();
    let whole = spice::section(&library, &profile.process).unwrap();
    let files = spice::model_files(&subset).unwrap();
    let defines = files.iter().any(|file| {
        file.text.lines().any(|line| {
            let words: Vec<String> = line.split_whitespace().take(2).map(str::to_lowercase).collect();
            words.len() == 2 && words[0] == ".subckt" && words[1] == device
        })
    });
    assert!(defines, "the subset's cards define no {device}: {subset:#?}");

    // check that only the device's mismatch and pm3 files are added to the FET files
    let plain = spice::model_cards(&library, &profile.process, "X0 a b c d sky130_fd_pr__nfet_01v8 w=1 l=0.15\n").unwrap();
    let added: Vec<&String> = subset.iter().filter(|card| !plain.contains(card)).collect();
    println!("  the subset adds {added:#?}");
    let expected = [format!("{device}__mismatch.corner.spice\""), format!("{device}__tt.pm3.spice\"")];
    let in_order = added.len() == 2 && added.iter().zip(&expected).all(|(card, end)| card.ends_with(end.as_str()));
    assert!(subset.starts_with(&plain) && in_order, "the subset does not load {device} by its own two files after the FET files: {subset:#?}");
    assert!(!subset.iter().any(|card| card.contains("all.spice") || card.contains("models_diodes")), "the subset for {device} loads the rest of the section: {subset:#?}");
    let size = |files: &[spice::ModelFile]| files.iter().map(|file| file.text.len()).sum::<usize>() as f64 / 1e6;
    let whole_files = spice::model_files(&whole).unwrap();
    println!("  subset {} files ({:.1} MB), whole section {} files ({:.1} MB)", files.len(), size(&files), whole_files.len(), size(&whole_files));

    // read the ports in the subcircuit's order
    let ports = subcircuit_ports(&text, &full_name);

    // Supplies at 1.8 V with scan off, RESET_B released at 1 ns and CLK rising at 2 ns with D high. The operating
    // point's VPWR current is taken with RESET_B asserted.
    let levels = BTreeMap::from([("VPWR", "1.8"), ("VPB", "1.8"), ("VGND", "0"), ("VNB", "0"), ("SCE", "0"), ("SCD", "0"), ("D", "1.8"), ("RESET_B", "pwl(0 0 1n 0 1.05n 1.8)"), ("CLK", "pwl(0 0 2n 0 2.05n 1.8)")]);
    let mut sources = Vec::new();
    for port in &ports {
        let node = spice::node(port);
        match levels.get(port.as_str()) {
            Some(level) => sources.push(format!("v{node} {node} 0 {level}")),
            None => sources.push(format!("c{node} {node} 0 5f")),
        }
    }
    assert_eq!(sources.len(), 10, "{ports:?}");
    let nodes: Vec<String> = ports.iter().map(|port| spice::node(port)).collect();
    let deck = |cards: &[String]| {
        format!(
            "* sdfrtp_4 reset and one clock edge with D high\n{}\n.include \"{}\"\nxdut {} {full_name}\n{}\n.option {}\n.temp 25\n.control\n\
             echo \"{}\"\nop\nlet supply = -i(vvpwr)\nset supply = \"$&supply\"\ntran 1e-12 4e-9 0 4e-11\nmeas tran q_reset find v(q) at=1.9e-9\nmeas tran q_clocked find v(q) at=4e-9\n\
             meas tran delay trig v(clk) val=0.9 rise=1 targ v(q) val=0.9 rise=1\necho \"RESULT job=0 supply=$supply q_reset=$&q_reset q_clocked=$&q_clocked delay=$&delay\"\nquit\n.endc\n.end\n",
            cards.join("\n"), netlist.display(), nodes.join(" "), sources.join("\n"), spice::SETTINGS.options(), session::LOADED
        )
    };

    // without the corner file's includes the check names the device
    let bare: Vec<String> = subset.iter().filter(|card| !added.contains(card)).cloned().collect();
    let error = run_sdfrtp_4(root, "bare", &deck(&bare), device).unwrap_err();
    println!("  FET files alone: {error}");
    assert!(error.contains(device), "{error}");

    // one session under each set of cards
    let a = run_sdfrtp_4(root, "subset", &deck(&subset), device).unwrap_or_else(|error| panic!("{error}"));
    let b = run_sdfrtp_4(root, "whole", &deck(&whole), device).unwrap_or_else(|error| panic!("{error}"));
    for (name, outcome) in [("subset", &a), ("whole section", &b)] {
        println!("  {name}: {:.2} s to the control script, {:.2} s simulating, {:.2} s in all", outcome.loaded_seconds, outcome.transient_seconds, outcome.wall_seconds);
    }
    let (x, y) = (figures(&a.lines, 0), figures(&b.lines, 0));
    let value = |found: &BTreeMap<String, Option<f64>>, name: &str| found[name].unwrap_or_else(|| panic!("no {name} in {found:?}"));
    assert!(value(&x, "q_reset").abs() < 0.09 && (value(&x, "q_clocked") - 1.8).abs() < 0.09, "Q does not reset and then take D: {x:?}");

    // Both sets of cards give every device of the cell the same model text, so the supply current and the delay
    // must agree within a part in a million and Q within 1 uV. The difference measured is 0 at the five digits that
    // ngspice prints.
    for name in ["supply", "q_reset", "q_clocked", "delay"] {
        let (subset, whole) = (value(&x, name), value(&y, name));
        let allowed = if name.starts_with("q_") { 1e-6 } else { 1e-6 * whole.abs() };
        println!("  {name}: {subset:e} under the subset, {whole:e} under the whole section");
        assert!((subset - whole).abs() <= allowed, "{name}: {subset} under the subset against {whole} under the whole section");
    }
}

#[test]
fn the_cache_answers_without_ngspice_and_misses_a_changed_deck() {
    println!("cache hit and miss");
    let (folder, plan) = prepare(&[25.0]);
    let root = folder.path();
    let bench = CellBench::new(root, &plan, &plan.cells[0]).unwrap();
    let requests = vec![(0, point(25.0, true))];
    let first = bench::measure(root, std::slice::from_ref(&bench), &requests, Mode::Simulate, "cache").unwrap();
    assert!(requests[0].1.complete(&first[0]));

    // a second call starts no session
    std::fs::remove_dir_all(root.join("build/sessions/runs")).unwrap();
    let second = bench::measure(root, std::slice::from_ref(&bench), &requests, Mode::Simulate, "cache").unwrap();
    assert_eq!(first, second);
    assert!(!root.join("build/sessions/runs").exists(), "a session was started for a cached point");

    // one character more in the deck template is another key
    let template = root.join("templates/spice/arc.sp");
    let text = std::fs::read_to_string(&template).unwrap();
    std::fs::write(&template, text.replacen("session", "session ", 1)).unwrap();
    let changed = CellBench::new(root, &plan, &plan.cells[0]).unwrap();
    let block = bench.block(&requests[0].1).unwrap();
    assert_ne!(bench.key(&block).unwrap(), changed.key(&block).unwrap());
    let missing = bench::measure(root, std::slice::from_ref(&changed), &requests, Mode::CacheOnly, "cache");
    assert!(missing.is_err(), "a changed deck was answered from the cache");
}

#[test]
fn a_measurement_that_never_crosses_fails_after_five_doublings() {
    println!("a point whose output never moves");
    let (folder, plan) = prepare(&[25.0]);
    let root = folder.path();
    let bench = CellBench::new(root, &plan, &plan.cells[0]).unwrap();

    // with B low, Y stays high whatever A does
    let requests = vec![(0, point(25.0, false))];
    let found = bench::measure(root, std::slice::from_ref(&bench), &requests, Mode::Simulate, "stuck").unwrap();
    assert_eq!(found[0].delay_rise, None);
    assert_eq!(found[0].delay_fall, None);
    assert_eq!(found[0].slew_rise, None);
    assert_eq!(found[0].slew_fall, None);
    assert!((found[0].window - 32e-9).abs() < 1e-18, "{}", found[0].window);
    let mut sessions: Vec<String> = std::fs::read_dir(root.join("build/sessions/runs"))
        .unwrap()
        .map(|entry| entry.unwrap().file_name().to_string_lossy().into_owned())
        .filter(|name| name.starts_with("stuck"))
        .collect();
    sessions.sort();
    let expected: Vec<String> = (0..=bench::DOUBLINGS).map(|attempt| format!("stuck-nand2_1-a{attempt}-p0")).collect();
    assert_eq!(sessions, expected);
    assert_eq!(bench::DOUBLINGS, 5);
}

#[test]
fn a_result_line_that_does_not_parse_fails_the_session() {
    println!("a garbled result line");
    let folder = tempfile::tempdir().unwrap();
    let deck = "* garbled\nv1 a 0 1\nr1 a 0 1k\n.control\necho \"VALLEY loaded\"\necho \"RESULT job=0 delay_first=12ps\"\nquit\n.endc\n.end\n";
    let error = session::run(folder.path(), deck, 1, &|| {}).unwrap_err().to_string();
    assert!(error.contains("cannot parse"), "{error}");
}

#[test]
fn a_job_without_a_result_fails_the_session() {
    println!("a job that prints nothing");
    let folder = tempfile::tempdir().unwrap();
    let deck = "* silent\nv1 a 0 1\nr1 a 0 1k\n.control\necho \"VALLEY loaded\"\necho \"RESULT job=0 delay_first=1e-10\"\nquit\n.endc\n.end\n";
    let error = session::run(folder.path(), deck, 2, &|| {}).unwrap_err().to_string();
    assert!(error.contains("printed no result"), "{error}");
}

#[test]
fn a_wrong_kit_name_fails() {
    println!("the kit nokit");
    let mut profile = Profile::read(&project().join("profiles/sample.toml")).unwrap();
    profile.kit = "nokit".into();
    let folder = tempfile::tempdir().unwrap();
    let error = valley_temp::characterise::extract::run(folder.path(), &profile).unwrap_err().to_string();
    assert!(error.contains("nokit"), "{error}");
}

// multiply the first count capacitors of a netlist by three
fn triple_capacitors(path: &Path, count: usize) {
    let text = std::fs::read_to_string(path).unwrap();
    let mut tripled = 0;
    let lines: Vec<String> = text
        .lines()
        .map(|line| {
            let words: Vec<&str> = line.split_whitespace().collect();
            match (words.first(), words.last().and_then(|value| value.strip_suffix('f')).and_then(|value| value.parse::<f64>().ok())) {
                (Some(name), Some(femtofarads)) if name.starts_with('C') && words.len() == 4 && tripled < count => {
                    tripled += 1;
                    format!("{} {} {} {}f", words[0], words[1], words[2], 3.0 * femtofarads)
                }
                _ => line.to_string(),
            }
        })
        .collect();
    assert_eq!(tripled, count, "{} has fewer than {count} capacitors", path.display());
    std::fs::write(path, lines.join("\n") + "\n").unwrap();
}

#[test]
fn the_stages_after_tables_refuse_tables_of_a_changed_netlist() {
    println!("tables of nand2_1 at 1.20 V, -40 C, then 21 capacitors tripled");
    let (folder, profile) = extracted_cell("nand2_1", 1.2, &[-40.0]);
    let root = folder.path();
    std::fs::create_dir_all(root.join("signoff")).unwrap();
    std::fs::write(root.join("signoff/pending"), "# nothing is listed\n").unwrap();
    let plan = plan::run(root, &profile).unwrap();
    loop {
        valley_temp::characterise::simulate::run(root, &plan).unwrap();
        if let valley_temp::characterise::tables::Outcome::Complete = valley_temp::characterise::tables::run(root, &plan).unwrap() {
            break;
        }
    }
    let written = valley_temp::methods::library::run(root, &plan).unwrap();
    assert_eq!(written.len(), 1);

    // the plan no longer holds for the changed netlist
    let netlist = root.join(&plan.cells[0].netlist);
    triple_capacitors(&netlist, 21);
    let error = format!("{:#}", Plan::read(root, &plan.profile.name).unwrap_err());
    assert!(error.contains("changed after the plan"), "{error}");

    // planned again, the old tables are refused
    let replanned = plan::run(root, &profile).unwrap();
    let error = format!("{:#}", valley_temp::methods::library::run(root, &replanned).unwrap_err());
    println!("  liberty: {error}");
    assert!(error.contains("run simulate and tables again"), "{error}");
}

// ebufn_2 extracted and planned at 1.8 V and 25 C
fn ebufn() -> (tempfile::TempDir, Plan) {
    let (folder, profile) = extracted_cell("ebufn_2", 1.8, &[25.0]);
    let plan = plan::run(folder.path(), &profile).unwrap();
    (folder, plan)
}

fn arc_of<'a>(plan: &'a Plan, timing_type: &str) -> &'a valley_temp::characterise::planned::Arc {
    plan.cells[0].arcs.iter().find(|arc| arc.timing_type == timing_type).unwrap()
}

#[test]
fn the_disable_delay_of_ebufn_2_does_not_move_with_a_ten_times_larger_load() {
    println!("ebufn_2 disable at the smallest load and at ten times it");
    let (folder, plan) = ebufn();
    let root = folder.path();
    let bench = CellBench::new(root, &plan, &plan.cells[0]).unwrap();
    let disable = arc_of(&plan, "three_state_disable");
    let (slew, load) = (disable.slews[2], disable.loads[0]);
    let mut requests = Vec::new();
    for state in [&disable.rise_state, &disable.fall_state] {
        for scale in [1.0, 10.0] {
            requests.push((0, Point::of(disable, state, &plan.corners[0], slew, scale * load, 1e-9)));
        }
    }
    let found = bench::measure(root, std::slice::from_ref(&bench), &requests, Mode::Simulate, "disable").unwrap();
    for (pair, form) in found.chunks(2).zip([valley_temp::table::Form::CellRise, valley_temp::table::Form::CellFall]) {
        let (small, large) = (pair[0].get(form).unwrap(), pair[1].get(form).unwrap());
        println!("  {}: {:.2} ps at {:.3} fF, {:.2} ps at {:.3} fF", form.liberty_name(), small * 1e12, load * 1e15, large * 1e12, 10.0 * load * 1e15);
        assert!((large - small).abs() <= 0.02 * small.abs(), "{form:?}: {small} against {large}");
    }
}

#[test]
fn the_second_disable_deck_of_ebufn_2_agrees_with_the_first_and_a_swap_fails() {
    println!("ebufn_2 disable by the rail current with the output held by a source and left on a capacitor");
    let (folder, plan) = ebufn();
    let root = folder.path();
    let bench = CellBench::new(root, &plan, &plan.cells[0]).unwrap();
    let disable = arc_of(&plan, "three_state_disable");
    let (slew, load) = (disable.slews[disable.slews.len() / 2], disable.loads[0]);
    let mut first = Vec::new();
    let mut second = Vec::new();

    // 0 to Z lets go through the nfets that TE_B's inverter gates, 1 to Z through the pfets that TE_B gates
    let rails = [("x3", "x6", "nfet_01v8"), ("x5", "x7", "pfet_01v8_hvt")];
    for ((state, form), (one, other, model)) in [(&disable.rise_state, valley_temp::table::Form::CellRise), (&disable.fall_state, valley_temp::table::Form::CellFall)].into_iter().zip(rails) {
        let point = Point::of(disable, state, &plan.corners[0], slew, load, 2e-9);
        let block = bench.block(&point).unwrap();
        for device in [one, other] {
            assert!(block.contains(&format!("@m.xdut.{device}.msky130_fd_pr__{model}[id]")), "{device} missing from {block}");
        }
        let held = bench::measure(root, std::slice::from_ref(&bench), &[(0, point.clone())], Mode::Simulate, "disable").unwrap();
        let held = held[0].get(form).unwrap();
        let left = bench::second(root, &bench, &point).unwrap().unwrap();
        println!("  {}: held by a source {:.2} ps, left on a capacitor {:.2} ps", form.liberty_name(), held * 1e12, left * 1e12);
        first.push(held);
        second.push(left);
    }
    use valley_temp::characterise::library::{disable_agrees, edges_apart};
    assert!(disable_agrees(second[0], first[0]) && disable_agrees(second[1], first[1]), "{first:?} against {second:?}");

    // the point tells the edges apart, so a swapped pair fails
    assert!(edges_apart(first[0], first[1]), "{first:?}");
    assert!(!disable_agrees(second[1], first[0]) && !disable_agrees(second[0], first[1]), "{first:?} against {second:?}");
}

#[test]
fn the_enable_rise_of_ebufn_2_comes_from_a_high_and_its_fall_from_a_low() {
    println!("ebufn_2 enable edges against the sense");
    let (folder, plan) = ebufn();
    let root = folder.path();
    let bench = CellBench::new(root, &plan, &plan.cells[0]).unwrap();
    let enable = arc_of(&plan, "three_state_enable");
    assert_eq!(enable.sense, "negative_unate");
    assert_eq!(enable.rise_state, BTreeMap::from([("A".to_string(), true)]));
    let (slew, load) = (enable.slews[1], enable.loads[1]);
    let rise = Point::of(enable, &enable.rise_state, &plan.corners[0], slew, load, 2e-9);
    let fall = Point::of(enable, &enable.fall_state, &plan.corners[0], slew, load, 2e-9);

    // a rise point whose side state drives the output low never rises
    let swapped = Point { levels: enable.fall_state.clone(), ..rise.clone() };
    let requests = vec![(0, rise.clone()), (0, fall.clone()), (0, swapped.clone())];
    let found = bench::measure(root, std::slice::from_ref(&bench), &requests, Mode::Simulate, "enable").unwrap();
    println!("  rise {:?}, fall {:?}, swapped {:?}", found[0].delay_rise, found[1].delay_fall, found[2].delay_rise);
    assert!(rise.complete(&found[0]) && found[0].delay_fall.is_none());
    assert!(fall.complete(&found[1]) && found[1].delay_rise.is_none());
    assert!(!swapped.complete(&found[2]));
}

#[test]
fn the_driven_enable_of_ebufn_2_matches_a_deck_written_here() {
    println!("ebufn_2 enable rise after the cell drove Z low and was disabled 5 ns before the edge");
    let (folder, plan) = ebufn();
    let root = folder.path();
    let bench = CellBench::new(root, &plan, &plan.cells[0]).unwrap();
    let enable = arc_of(&plan, "three_state_enable");
    let corner = &plan.corners[0];
    let (slew, load) = (enable.slews[3], enable.loads[1]);
    let held = Point::of(enable, &enable.rise_state, corner, slew, load, 2e-9);
    let driven = Point { kind: Kind::Driven { rising: true }, ..held.clone() };
    let found = bench::measure(root, std::slice::from_ref(&bench), &[(0, held), (0, driven)], Mode::Simulate, "driven").unwrap();
    let (held, driven) = (found[0].delay_rise.unwrap(), found[1].delay_rise.unwrap());

    // the same history from a deck written here: Z driven low with A=0, TE_B up at 50 ps, A up after it, Z kept at
    // 0 V by the hold from the disable on, and TE_B down 5 ns later
    let vdd = corner.vdd;
    let up = bench.ramp(slew, true);
    let down = bench.ramp(slew, false);
    let edge = 50e-12 + 2.0 * up + 5e-9;
    let end = edge + down + 3e-9;
    let block = format!(
        "* point {{job}}: driven enable written in the test\noption temp={}\nalter cload_z = {load:e}\nalter vvpb dc={vdd}\nalter vvpwr dc={vdd}\n\
         alter @vte_b[pwl] = [ 0 0 50e-12 0 {:e} {vdd} {edge:e} {vdd} {:e} 0 {end:e} 0 ]\n\
         alter @va[pwl] = [ 0 0 {:e} 0 {:e} {vdd} {end:e} {vdd} ]\n\
         alter v_hold_z dc=0\nalter @v_hold_on_z[pwl] = [ 0 0 50e-12 0 51e-12 1 {edge:e} 1 {:e} 0 {end:e} 0 ]\n\
         tran {:e} {end:e} 0 {:e}\n\
         meas tran delay trig v(te_b) val={} fall=1 targ v(z) val={} rise=1\n\
         echo \"RESULT job={{job}} delay=$&delay\"\ndestroy all\nalter @v_hold_on_z[pwl] = [ 0 0 {end:e} 0 ]\n",
        corner.temp, 50e-12 + up, edge + down, 50e-12 + up, 50e-12 + 2.0 * up, edge + 1e-12, end / 20000.0, end / 4000.0, vdd / 2.0, vdd / 2.0
    );
    let outcome = session::run(&root.join("build/runs/driven-here"), &bench.deck("driven-here", &[block]), 1, &|| {}).unwrap();
    let here = outcome.lines[0].values.iter().find(|(name, _)| name == "delay").and_then(|(_, value)| *value).unwrap();
    println!("  held since the operating point {:.2} ps, driven by the bench {:.2} ps, driven by the deck here {:.2} ps", held * 1e12, driven * 1e12, here * 1e12);
    assert!((driven - here).abs() <= 0.005 * here.abs(), "{driven} against {here}");
}

#[test]
fn an_enable_bench_whose_output_starts_off_its_rail_fails() {
    println!("ebufn_2 enable with the output held 5% off its rail before the edge");
    let (folder, plan) = ebufn();
    let root = folder.path();
    let bench = CellBench::new(root, &plan, &plan.cells[0]).unwrap();
    let enable = arc_of(&plan, "three_state_enable");
    let point = Point::of(enable, &enable.rise_state, &plan.corners[0], enable.slews[1], enable.loads[1], 2e-9);
    let block = bench.block(&point).unwrap();
    let moved = block.replace("alter v_hold_z dc=0\n", "alter v_hold_z dc=0.09\n");
    assert_ne!(moved, block, "the enable block no longer holds z at 0");
    let outcome = session::run(&root.join("build/runs/off-rail"), &bench.deck("off-rail", &[block, moved]), 2, &|| {}).unwrap();
    let measured: Vec<bench::Measured> = (0..2).map(|job| bench.figures(&point, &figures(&outcome.lines, job).into_iter().collect()).unwrap()).collect();
    println!("  on the rail {:?}, off it {:?}", measured[0].delay_rise, measured[1].delay_rise);
    assert!(point.complete(&measured[0]));
    assert!(!point.complete(&measured[1]));
}

#[test]
fn a_netlist_of_ebufn_2_without_te_b_fails_clearly() {
    println!("ebufn_2 with TE_B taken off its subcircuit line");
    let (folder, profile) = extracted_cell("ebufn_2", 1.8, &[25.0]);
    let path = valley_temp::characterise::extract::netlist_path(folder.path(), &profile.full_name("ebufn_2"));
    let text = std::fs::read_to_string(&path).unwrap();
    let cut = text.replace(".subckt sky130_fd_sc_hd__ebufn_2 A TE_B ", ".subckt sky130_fd_sc_hd__ebufn_2 A ");
    assert_ne!(cut, text);
    std::fs::write(&path, cut).unwrap();
    let error = format!("{:#}", plan::run(folder.path(), &profile).unwrap_err());
    println!("  {error}");
    assert!(error.contains("TE_B"), "{error}");
}

#[test]
fn the_temperature_coefficient_of_nand2_1_falls_on_the_rise_and_rises_on_the_fall() {
    println!("temperature coefficient of nand2_1 A to Y at its reference point, 1.80 V");
    let (folder, plan) = prepare(&[25.0]);
    let root = folder.path();
    let bench = CellBench::new(root, &plan, &plan.cells[0]).unwrap();
    let arc = plan.cells[0].arcs.iter().find(|arc| arc.related == "A").unwrap();
    let (slew, load) = valley_temp::study::reference(arc).unwrap();
    let fine = [10.0, 25.0, 40.0];
    let mut requests = Vec::new();
    let mut places = Vec::new();
    for temp in fine {
        let corner = valley_temp::profile::Corner::new("tt", 1.8, temp);
        requests.push((0, Point::of(arc, &arc.rise_state, &corner, slew, load, 20e-9)));
        places.push(valley_temp::study::Place { cell: 0, arc: 0, rise: true, fall: true, temp });
    }
    let measured = bench::measure(root, std::slice::from_ref(&bench), &requests, Mode::Simulate, "coefficient").unwrap();
    let sweeps = valley_temp::study::gather(&fine, &places, &requests, &measured).unwrap();

    // reports/study.md gives -1277 ppm/K on the rise and +927 ppm/K on the fall at 1.80 V, with windows from the tables
    for (form, sample) in [(valley_temp::table::Form::CellRise, -1277e-6), (valley_temp::table::Form::CellFall, 927e-6)] {
        let values = &sweeps[&(0, 0, form, 1.8f64.to_bits())];
        let delays: Vec<f64> = values.iter().map(|value| value.unwrap()).collect();
        let by_hand = (delays[2] - delays[0]) / 30.0 / delays[1];
        let found = valley_temp::study::find(&fine, values, 15.0).coefficient.unwrap();
        println!("  {}: {:.2} {:.2} {:.2} ps, {:.0} ppm/K, by hand {:.0} ppm/K", form.liberty_name(), delays[0] * 1e12, delays[1] * 1e12, delays[2] * 1e12, found * 1e6, by_hand * 1e6);
        assert!((found - by_hand).abs() < 1e-12, "{found} against {by_hand}");
        assert!((found / sample - 1.0).abs() < 0.1, "{found} against the sample's {sample}");
    }
}

#[test]
fn the_ngspice_tree_loads_its_own_section_and_binned_fet_files() {
    println!("nand2_1 under the kit's ngspice model tree against the combined tree");
    let (folder, plan) = prepare(&[25.0]);
    let root = folder.path();
    let cell = &plan.cells[0];

    // the section and the files that it loads
    let library = plan.profile.tree_library(spice::Tree::Ngspice).unwrap();
    assert!(library.ends_with("libs.tech/ngspice/sky130.lib.spice"), "{}", library.display());
    let netlist = std::fs::read_to_string(root.join(&cell.netlist)).unwrap();
    let cards = spice::tree_cards(spice::Tree::Ngspice, &library, "tt", &netlist).unwrap();
    assert!(cards.iter().any(|card| card.starts_with(".include") && card.ends_with("corners/tt.spice\"")), "{cards:?}");
    let files = spice::model_files(&cards).unwrap();
    for name in ["sky130_fd_pr__nfet_01v8__tt.pm3.spice", "sky130_fd_pr__pfet_01v8_hvt__tt.pm3.spice", "all.spice"] {
        assert!(files.iter().any(|file| file.path.file_name().is_some_and(|found| found == name)), "{name} is not loaded");
    }
    println!("  {} files loaded", files.len());
    spice::check_spinit(&library.parent().unwrap().join("spinit")).unwrap();

    // one point under each tree
    let combined = CellBench::new(root, &plan, cell).unwrap();
    let older = CellBench::with_tree(root, &plan, cell, spice::Tree::Ngspice).unwrap();
    let (block, older_block) = (combined.block(&point(25.0, true)).unwrap(), older.block(&point(25.0, true)).unwrap());
    assert_ne!(combined.key(&block).unwrap(), older.key(&older_block).unwrap());
    let older_deck = older.deck("ngspice", std::slice::from_ref(&older_block));
    assert!(older_deck.contains("libs.tech/ngspice/corners/tt.spice") && !older_deck.contains("libs.tech/combined"));
    let a = session::run(&root.join("build/runs/combined"), &combined.deck("combined", &[block]), 1, &|| {}).unwrap();
    let b = session::run(&root.join("build/runs/ngspice"), &older_deck, 1, &|| {}).unwrap();
    let log = std::fs::read_to_string(root.join("build/runs/ngspice/ngspice.log")).unwrap();
    assert!(log.contains("Scale is set to 1e-06"), "the ngspice tree's log sets no scale of 1e-06");

    // the older models give other figures
    let mut moved = 0.0_f64;
    for name in ["delay_first", "delay_second", "slew_first", "slew_second"] {
        let (x, y) = (figures(&a.lines, 0)[name].unwrap(), figures(&b.lines, 0)[name].unwrap());
        println!("  {name}: {x:e} s combined, {y:e} s ngspice");
        moved = moved.max((y - x).abs() / x.abs());
    }
    assert!(moved > 1e-2, "the two trees agree within 1% at every figure, so the ngspice tree may not be in use");
}

#[test]
fn the_thresholds_of_clkinv_8_s_output_devices_match_a_fresh_deck_of_each() {
    println!("the study's shared threshold session against one fresh .temp deck a device and supply");
    let (folder, mut profile) = extracted_cell("clkinv_8", 1.8, &[25.0]);
    let root = folder.path();
    profile.supplies = vec![1.8, 1.2];
    let netlist = std::fs::read_to_string(root.join("build/extracted/sky130_fd_sc_hd__clkinv_8.spice")).unwrap();
    let sizes = devices::output_sizes(&netlist, "Y", &[devices::NFET, devices::PFET]).unwrap();
    assert_eq!(sizes.iter().map(|size| (size.w, size.l, size.on_output)).collect::<Vec<_>>(), [(0.42, 0.15, 8), (1.0, 0.15, 12)]);
    let shared = threshold::thresholds(root, &profile, &sizes).unwrap();

    let cards = spice::model_cards(&profile.model_library().unwrap(), "tt", &format!("x1 d g s b {}\n", devices::NFET)).unwrap();
    for size in &sizes {
        for vdd in [1.8, 1.2] {
            let nodes = if size.model == devices::PFET { "0 0 top top" } else { "top top 0 0" };
            let deck = format!(
                "* fresh threshold deck\n{}\nvtop top 0 {vdd}\nx1 {nodes} {} w={} l={} nrd=0 nrs=0\n.temp 25\n.control\necho \"{}\"\nop\nlet vth = @m.x1.m{}[vth]\necho \"RESULT job=0 vth=$&vth\"\nquit\n.endc\n.end\n",
                cards.join("\n"), size.model, size.w, size.l, session::LOADED, size.model
            );
            let name = format!("fresh-{}-{vdd}", size.model);
            let fresh = session::run(&root.join("build/sessions/runs").join(&name), &deck, 1, &|| {}).unwrap();
            let alone = figures(&fresh.lines, 0)["vth"].unwrap().abs();
            let together = shared[&(size.model.clone(), size.w.to_bits(), size.l.to_bits(), f64::to_bits(vdd))];
            println!("  {} w={} l={} at {vdd} V: {together:.6} V shared, {alone:.6} V fresh", size.model, size.w, size.l);
            assert!((together - alone).abs() < 1e-3, "{} at {vdd} V: {together} shared against {alone} fresh", size.model);
        }
    }

    // the pfet's threshold moves with its drain bias by more than the check, so a swapped supply shows
    let pfet = |vdd: f64| shared[&(devices::PFET.to_string(), 1f64.to_bits(), 0.15f64.to_bits(), f64::to_bits(vdd))];
    assert!((pfet(1.8) - pfet(1.2)).abs() > 2e-3, "{} and {}", pfet(1.8), pfet(1.2));
}

// the temperature coefficient of a point's output fall a fine step either side of 25 C, at one supply
fn fall_coefficient(root: &Path, bench: &CellBench, arc: &valley_temp::characterise::planned::Arc, vdd: f64, step: f64, window: f64, stage: &str) -> (f64, [f64; 3]) {
    let (slew, load) = valley_temp::study::reference(arc).unwrap();
    let requests: Vec<(usize, Point)> = [25.0 - step, 25.0, 25.0 + step]
        .iter()
        .map(|temp| (0, Point::of(arc, &arc.fall_state, &valley_temp::profile::Corner::new("tt", vdd, *temp), slew, load, window)))
        .collect();
    let found = bench::measure(root, std::slice::from_ref(bench), &requests, Mode::Simulate, stage).unwrap();
    let delays: Vec<f64> = found.iter().map(|measured| measured.delay_fall.expect("a fall delay failed")).collect();
    let coefficient = valley_temp::study::crossover::coefficient(delays[0], delays[1], delays[2], step).unwrap();
    (coefficient, [delays[0], delays[1], delays[2]])
}

#[test]
fn the_fall_coefficient_of_clkinv_8_changes_sign_inside_the_reported_band() {
    println!("clkinv_8 A to Y cell_fall coefficient at the ends of the band in reports/study.md, with settings tighter than the band's check");
    let report = std::fs::read_to_string(project().join("reports/study.md")).unwrap();
    let (crossing, band) = valley_temp::study::reported_crossing(&report, "clkinv_8", "A_Y_neg", valley_temp::table::Form::CellFall).unwrap();
    println!("  {}", report.lines().next().unwrap());
    println!("  reported crossing {crossing:.4} V, band {:.4} to {:.4} V", band[0], band[1]);
    let step = Profile::read(&project().join("profiles/sample.toml")).unwrap().temperatures.fine_step;

    let (folder, profile) = extracted_cell("clkinv_8", 1.8, &[25.0]);
    let root = folder.path();
    let plan = plan::outline(root, &profile).unwrap();
    let arc = &plan.cells[0].arcs[0];
    assert_eq!((arc.related.as_str(), arc.pin.as_str()), ("A", "Y"));

    // one window for every transient, twice the slowest settling time at 25 C at the band's ends under the decks' settings
    let normal = CellBench::new(root, &plan, &plan.cells[0]).unwrap();
    let (slew, load) = valley_temp::study::reference(arc).unwrap();
    let probes: Vec<(usize, Point)> =
        band.iter().map(|vdd| (0, Point::of(arc, &arc.fall_state, &valley_temp::profile::Corner::new("tt", *vdd, 25.0), slew, load, bench::FIRST_WINDOW))).collect();
    let settled = bench::measure(root, std::slice::from_ref(&normal), &probes, Mode::Simulate, "probe").unwrap();
    let settle = probes.iter().zip(&settled).map(|((_, point), measured)| point.settle(measured).unwrap()).fold(0.0, f64::max);
    let window = bench::round(2.0 * settle).max(bench::LEAST_WINDOW);

    // a quarter of reltol, abstol and trtol and a sixteenth of the largest step, against a half and a quarter in the band's check
    let settings = spice::SETTINGS.tightened(4.0, 16.0);
    let tight = CellBench::with_settings(root, &plan, &plan.cells[0], settings).unwrap();
    let mut found = Vec::new();
    for vdd in band {
        let (coefficient, delays) = fall_coefficient(root, &tight, arc, vdd, step, window, "band");
        println!(
            "  {vdd:.4} V: {:.4}, {:.4}, {:.4} ps at {}, 25 and {} C, {:+.1} ppm/K (reltol {:e}, trtol {}, largest step a {:.0}th of {:.3} ns)",
            delays[0] * 1e12, delays[1] * 1e12, delays[2] * 1e12, 25.0 - step, 25.0 + step, coefficient * 1e6, settings.reltol, settings.trtol, settings.steps, window * 1e9
        );
        found.push(coefficient);
    }
    let inside = found[0] * found[1] <= 0.0;

    // a band that the second simulation leaves stands on the list with what it measured, and only then
    let rows = valley_temp::pending::read(&project()).unwrap();
    let row = rows.iter().find(|row| row.key == "valley:study:crossover_band");
    let figures = [format!("{:+.1} ppm/K", found[0] * 1e6), format!("{:+.1} ppm/K", found[1] * 1e6)];
    if inside {
        println!("  the coefficient changes sign inside the band");
        assert!(row.is_none(), "the band now holds, so valley:study:crossover_band must leave signoff/pending");
    } else {
        println!("  the coefficient keeps its sign across the band: a listed miss");
        let row = row.expect("the band misses and signoff/pending has no valley:study:crossover_band row");
        for figure in &figures {
            assert!(row.reason.contains(figure.as_str()), "the valley:study:crossover_band row does not state {figure}: {}", row.reason);
        }
    }
}

// the .meas results of a batch run by name; None where a result is missing or failed
fn meas_results(stdout: &str, names: &[&str]) -> BTreeMap<String, Option<f64>> {
    let mut found = BTreeMap::new();
    for name in names {
        let value = stdout.lines().find_map(|line| {
            let words: Vec<&str> = line.split_whitespace().collect();
            (words.len() >= 3 && words[0].eq_ignore_ascii_case(name) && words[1] == "=").then(|| words[2].parse::<f64>().ok()).flatten()
        });
        found.insert(name.to_string(), value);
    }
    found
}

// the ports of a netlist's subcircuit in their order
fn subcircuit_ports(text: &str, full_name: &str) -> Vec<String> {
    let mut header = text.lines().skip_while(|line| !line.starts_with(&format!(".subckt {full_name} ")));
    let mut ports: Vec<String> = header.next().unwrap().split_whitespace().skip(2).map(str::to_string).collect();
    ports.extend(header.map_while(|line| line.strip_prefix('+')).flat_map(|rest| rest.split_whitespace().map(str::to_string)));
    ports
}

// The 0 to 100% ramps of an input rise and fall at the slew, from the shipped header's slew thresholds. Every delay
// threshold must lie at half the supply, where the decks written here measure.
fn header_ramps(plan: &Plan, bench: &CellBench, slew: f64) -> (f64, f64) {
    let thresholds = &plan.header.thresholds;
    assert!([thresholds.input_rise, thresholds.input_fall, thresholds.output_rise, thresholds.output_fall].iter().all(|percent| *percent == 50.0), "{thresholds:?}");
    let derate = plan.header.slew_derate_from_library;
    let up = slew * derate / ((thresholds.slew_upper_rise - thresholds.slew_lower_rise) / 100.0);
    let down = slew * derate / ((thresholds.slew_upper_fall - thresholds.slew_lower_fall) / 100.0);
    assert!((up - bench.ramp(slew, true)).abs() <= 1e-9 * up && (down - bench.ramp(slew, false)).abs() <= 1e-9 * down, "{up:e} {down:e}");
    (up, down)
}

// a deck written in a test, run in batch mode in its own folder; the standard output
fn run_fresh(run: &Path, profile: &Profile, lines: &[String]) -> String {
    std::fs::create_dir_all(run).unwrap();
    let kit_spinit = std::fs::read_to_string(profile.model_library().unwrap().with_file_name("spinit")).unwrap();
    std::fs::write(run.join(".spiceinit"), format!("{kit_spinit}set num_threads=1\n")).unwrap();
    std::fs::write(run.join("deck.sp"), lines.join("\n") + "\n").unwrap();
    let output = std::process::Command::new("ngspice").args(["-b", "deck.sp"]).current_dir(run).env("SPICE_USERINIT_DIR", run).output().unwrap();
    let stdout = String::from_utf8_lossy(&output.stdout).into_owned();
    assert!(output.status.success(), "ngspice failed: {stdout}\n{}", String::from_utf8_lossy(&output.stderr));
    stdout
}

// One combinational arc at the index's fourth slew and load, by the bench and by a whole deck written here, as
// [rise, fall] each.
fn bench_and_fresh(cell: &str, related: &str, pin: &str, sense: &str) -> ([f64; 2], [f64; 2]) {
    let (folder, profile) = extracted_cell(cell, 1.8, &[25.0]);
    let root = folder.path();
    let plan = plan::outline(root, &profile).unwrap();
    let arc = plan.cells[0].arcs.iter().find(|arc| arc.related == related && arc.pin == pin && arc.sense == sense && arc.timing_type == "combinational").unwrap();
    let state = &arc.states[0];
    assert!(arc.rise_state == *state && arc.fall_state == *state, "{arc:?}");
    let corner = &plan.corners[0];
    let (vdd, slew, load) = (corner.vdd, arc.slews[3], arc.loads[3]);
    let levels: Vec<String> = state.iter().map(|(input, level)| format!("{input}={}", u8::from(*level))).collect();
    println!("  {} at {} V, {} C, {}, slew {:.2} ps, load {:.3} fF", arc.id, vdd, corner.temp, levels.join(" "), slew * 1e12, load * 1e15);

    // measure with the bench
    let bench = CellBench::new(root, &plan, &plan.cells[0]).unwrap();
    let point = Point::of(arc, state, corner, slew, load, 4e-9);
    let measured = bench::measure(root, std::slice::from_ref(&bench), &[(0, point.clone())], Mode::Simulate, "fresh").unwrap().remove(0);
    assert!(point.complete(&measured), "{measured:?}");
    let found = [measured.delay_rise.unwrap(), measured.delay_fall.unwrap()];

    // ramps from the shipped header's slew thresholds, and delays at half the supply
    let (up, down) = header_ramps(&plan, &bench, slew);

    // read the ports in the subcircuit's order
    let full_name = profile.full_name(cell);
    let netlist = valley_temp::characterise::extract::netlist_path(root, &full_name);
    let text = std::fs::read_to_string(&netlist).unwrap();
    let ports = subcircuit_ports(&text, &full_name);

    // Each input edge drives a copy of the cell of its own from that copy's operating point, as the bench runs it.
    // A fall that follows the rise in one transient finds floating stack nodes still charged by the rise, which
    // leakage takes microseconds to undo, and comes out 1.7% (fa_2) to 2.5% (mux4_1) early.
    let mut lines = vec![
        format!("* {full_name} {related} to {pin}, {}, {vdd} V, slew {slew:e} s, load {load:e} F, written in the test", levels.join(" ")),
        format!(".lib {} {}", profile.model_library().unwrap().display(), profile.process),
        format!(".include {}", netlist.display()),
    ];
    let start = 50e-12;
    let end = start + up.max(down) + measured.window;
    let mut outputs = Vec::new();
    for (copy, rising) in [("up", true), ("down", false)] {
        let mut nodes = Vec::new();
        for port in &ports {
            let node = port.to_lowercase();
            if ["VPWR", "VPB"].contains(&port.as_str()) {
                lines.push(format!("v{node}_{copy} {node}_{copy} 0 {vdd}"));
            } else if ["VGND", "VNB"].contains(&port.as_str()) {
                lines.push(format!("v{node}_{copy} {node}_{copy} 0 0"));
            } else if port == related {
                let (from, to, ramp) = if rising { (0.0, vdd, up) } else { (vdd, 0.0, down) };
                lines.push(format!("v{node}_{copy} {node}_{copy} 0 pwl(0 {from} {start:e} {from} {:e} {to} {end:e} {to})", start + ramp));
            } else if let Some(level) = state.get(port) {
                lines.push(format!("v{node}_{copy} {node}_{copy} 0 {}", if *level { vdd } else { 0.0 }));
            } else {
                let farads = if port == pin { load } else { 1e-15 };
                lines.push(format!("c{node}_{copy} {node}_{copy} 0 {farads:e}"));
                outputs.push(port.clone());
            }
            nodes.push(format!("{node}_{copy}"));
        }
        lines.push(format!("x{copy} {} {full_name}", nodes.join(" ")));
    }
    assert!(outputs.contains(&pin.to_string()), "{ports:?}");

    // Gear at a tenth of the project's reltol, abstol, vntol and chgtol and half its trtol, with a largest step of
    // 1 ps against the bench's hundredth of the transient.
    let (input, output) = (related.to_lowercase(), pin.to_lowercase());
    let half = vdd / 2.0;
    let output_edge = |input_rises: bool| if input_rises == arc.positive() { "rise" } else { "fall" };
    lines.extend([
        ".temp 25".to_string(),
        ".option method=gear reltol=5e-5 abstol=1e-13 vntol=1e-7 chgtol=1e-17 trtol=0.25".to_string(),
        format!(".tran 0.1p {end:e} 0 1p"),
    ]);
    for (copy, input_edge, input_rises) in [("up", "rise", true), ("down", "fall", false)] {
        let edge = output_edge(input_rises);
        lines.push(format!(".meas tran delay_{edge} trig v({input}_{copy}) val={half} {input_edge}=1 targ v({output}_{copy}) val={half} {edge}=1"));
    }
    lines.push(".end".to_string());

    // run it with the kit's own start-up lines on one thread
    let stdout = run_fresh(&root.join(format!("build/runs/fresh-{cell}")), &profile, &lines);
    let results = meas_results(&stdout, &["delay_rise", "delay_fall"]);
    let fresh = ["delay_rise", "delay_fall"].map(|name| results[name].unwrap_or_else(|| panic!("the fresh deck gave no {name}: {stdout}")));
    (found, fresh)
}

// within 1% or 1 ps, whichever is larger
fn delays_agree(a: f64, b: f64) -> bool {
    (a - b).abs() <= (0.01 * b.abs()).max(1e-12)
}

fn check_against_a_fresh_deck(found: [f64; 2], fresh: [f64; 2]) {
    for (edge, (bench, here)) in ["rise", "fall"].iter().zip(found.into_iter().zip(fresh)) {
        println!("  delay {edge}: bench {:.3} ps, fresh deck {:.3} ps ({:+.3}%)", bench * 1e12, here * 1e12, 100.0 * (bench - here) / here);
        assert!(bench > 0.0 && here > 0.0, "{edge}: {bench} and {here}");
        assert!(delays_agree(bench, here), "{edge}: bench {bench} against fresh {here}");
    }

    // the point tells the edges apart, so a swapped edge fails
    assert!(!delays_agree(found[0], fresh[1]) && !delays_agree(found[1], fresh[0]), "{found:?} against {fresh:?}");
}

#[test]
fn the_sum_delay_of_fa_2_matches_a_fresh_deck() {
    println!("fa_2 A to SUM by the bench and by a deck written here");
    let (found, fresh) = bench_and_fresh("fa_2", "A", "SUM", "positive_unate");
    check_against_a_fresh_deck(found, fresh);
}

#[test]
fn the_s0_delay_of_mux4_1_matches_a_fresh_deck() {
    println!("mux4_1 S0 to X by the bench and by a deck written here");
    let (found, fresh) = bench_and_fresh("mux4_1", "S0", "X", "negative_unate");
    check_against_a_fresh_deck(found, fresh);
}

#[test]
fn a_sum_point_of_fa_2_after_a_cout_point_gives_the_sum_point_alone() {
    println!("fa_2 A to SUM (B=0 CIN=1) alone and after an A to COUT point at its largest load in one session");
    let (folder, profile) = extracted_cell("fa_2", 1.8, &[25.0]);
    let root = folder.path();
    let plan = plan::outline(root, &profile).unwrap();
    let arc = |pin: &str, positive: bool| plan.cells[0].arcs.iter().find(|arc| arc.related == "A" && arc.pin == pin && arc.positive() == positive).unwrap();
    let (sum, cout) = (arc("SUM", false), arc("COUT", true));
    let corner = &plan.corners[0];
    let bench = CellBench::new(root, &plan, &plan.cells[0]).unwrap();
    let sum_point = Point::of(sum, &sum.states[0], corner, sum.slews[0], sum.loads[0], 2e-9);
    let cout_point = Point::of(cout, &cout.states[0], corner, cout.slews[0], cout.loads[6], 4e-9);

    // one session: the COUT point at its largest load, then the SUM point
    let blocks = [bench.block(&cout_point).unwrap(), bench.block(&sum_point).unwrap()];
    let both = session::run(&root.join("build/runs/after-cout"), &bench.deck("after-cout", &blocks), 2, &|| {}).unwrap();
    let after = bench.figures(&sum_point, &figures(&both.lines, 1).into_iter().collect()).unwrap();
    let alone = session::run(&root.join("build/runs/alone"), &bench.deck("alone", &blocks[1..]), 1, &|| {}).unwrap();
    let single = bench.figures(&sum_point, &figures(&alone.lines, 0).into_iter().collect()).unwrap();
    println!("  SUM rise {:?} alone, {:?} after the COUT point", single.delay_rise, after.delay_rise);
    assert!(sum_point.complete(&single) && sum_point.complete(&after));
    for (a, b) in [(single.delay_rise, after.delay_rise), (single.delay_fall, after.delay_fall), (single.slew_rise, after.slew_rise), (single.slew_fall, after.slew_fall)] {
        let (a, b) = (a.unwrap(), b.unwrap());
        assert!((a - b).abs() <= 1e-6 * a.abs(), "{a} alone against {b} after the COUT point");
    }

    // without the reset, COUT keeps the last point's load, and the SUM point moves
    let unreset = blocks[1].replace("alter cload_cout = 1e-15\n", "");
    assert_ne!(unreset, blocks[1], "the SUM block no longer resets COUT's load");
    let stale = session::run(&root.join("build/runs/unreset"), &bench.deck("unreset", &[blocks[0].clone(), unreset]), 2, &|| {}).unwrap();
    let moved = bench.figures(&sum_point, &figures(&stale.lines, 1).into_iter().collect()).unwrap();
    let shift = [(single.delay_rise, moved.delay_rise), (single.delay_fall, moved.delay_fall)].iter().map(|(a, b)| (a.unwrap() - b.unwrap()).abs() / a.unwrap()).fold(0.0, f64::max);
    println!("  with COUT left at {:.1} fF the SUM delays move by up to {:.2}%", cout_point.load * 1e15, 100.0 * shift);
    assert!(shift > 0.01, "a stale COUT load moves SUM by only {:.3}%", 100.0 * shift);
}

// sdfrtp_4 extracted and outlined at 1.8 V and 25 C, with its CLK_Q_rising point at the index's fourth slew and load
fn sdfrtp_4_point(window: f64) -> (tempfile::TempDir, Profile, Plan, CellBench, Point) {
    let (folder, profile) = extracted_cell("sdfrtp_4", 1.8, &[25.0]);
    let root = folder.path();
    let plan = plan::outline(root, &profile).unwrap();
    let bench = CellBench::new(root, &plan, &plan.cells[0]).unwrap();
    let arc = plan.cells[0].arcs.iter().find(|arc| arc.id == "CLK_Q_rising").unwrap();
    let state = BTreeMap::from([("RESET_B".to_string(), true), ("SCD".to_string(), false), ("SCE".to_string(), false)]);
    assert_eq!(arc.rise_state, state, "{arc:?}");
    let corner = &plan.corners[0];
    let point = Point::of(arc, &arc.rise_state, corner, arc.slews[3], arc.loads[3], window);
    assert_eq!(point.kind, Kind::ClockToQ);
    println!("  {} at {} V, {} C, RESET_B=1 SCD=0 SCE=0, slew {:.2} ps, load {:.3} fF", arc.id, corner.vdd, corner.temp, point.slew * 1e12, point.load * 1e15);
    (folder, profile, plan, bench, point)
}

#[test]
fn a_clock_point_of_sdfrtp_4_with_d_inside_the_setup_window_is_refused() {
    println!("sdfrtp_4 CLK to Q with D a 2 ns window ahead of each clock edge, and 150 ps ahead");
    let (folder, _, _, bench, point) = sdfrtp_4_point(2e-9);
    let root = folder.path();

    // One session runs the product's block, whose lead is the window, and a block whose lead is 150 ps. At this
    // point D falling 150 ps ahead moves the Q fall by 1.4% against D 300 ps ahead, and D rising moves the Q rise
    // by 0.06%.
    let short = 150e-12;
    let blocks = [bench.block(&point).unwrap(), bench.clock_to_q(&point, short).unwrap()];
    let outcome = session::run(&root.join("build/runs/setup"), &bench.deck("setup", &blocks), 2, &|| {}).unwrap();
    let mut found = Vec::new();
    for (job, lead) in [point.window, short].into_iter().enumerate() {
        let raw = figures(&outcome.lines, job);
        let value = |name: &str| raw[name].unwrap_or_else(|| panic!("lead {lead:e} s gave no {name}: {raw:?}"));
        let measured = bench.figures(&point, &raw.clone().into_iter().collect()).unwrap();
        println!(
            "  lead {:.0} ps: Q rise {:.3} ps near, {:.3} ps early; Q fall {:.3} ps near, {:.3} ps early; figures {:?}",
            lead * 1e12, value("delay_rise") * 1e12, value("early_rise") * 1e12, value("delay_fall") * 1e12, value("early_fall") * 1e12, measured
        );
        found.push((value("delay_fall"), value("early_fall"), measured));
    }

    // the window's lead is accepted on both edges
    let (_, _, accepted) = &found[0];
    assert!(point.complete(accepted), "{accepted:?}");

    // the short lead moves the fall by ten times the share, and the fall is refused
    let (near, early, refused) = &found[1];
    let moved = (near - early).abs() / early;
    println!("  the short lead moves the Q fall by {:.3}%, against a share of {:.1}%", 100.0 * moved, 100.0 * bench::EARLY_SHARE);
    assert!(moved > 10.0 * bench::EARLY_SHARE, "D {short:e} s ahead moves the Q fall by only {:.4}%", 100.0 * moved);
    assert!(refused.delay_fall.is_none() && refused.slew_fall.is_none(), "{refused:?}");
    assert!(!point.complete(refused));
}

#[test]
fn the_clock_to_q_delays_of_sdfrtp_4_match_a_fresh_deck() {
    println!("sdfrtp_4 CLK to Q by the bench and by a deck written here");
    let (folder, profile, plan, bench, point) = sdfrtp_4_point(2e-9);
    let root = folder.path();

    // measure with the bench
    let block = bench.block(&point).unwrap();
    let outcome = session::run(&root.join("build/runs/clock-bench"), &bench.deck("clock-bench", &[block]), 1, &|| {}).unwrap();
    let measured = bench.figures(&point, &figures(&outcome.lines, 0).into_iter().collect()).unwrap();
    assert!(point.complete(&measured), "{measured:?}");
    let found = [measured.delay_rise.unwrap(), measured.delay_fall.unwrap()];

    // clock ramps as the bench drives them
    let (vdd, slew, load) = (point.vdd, point.slew, point.load);
    let (up, down) = header_ramps(&plan, &bench, slew);

    // read the ports in the subcircuit's order
    let full_name = profile.full_name("sdfrtp_4");
    let netlist = valley_temp::characterise::extract::netlist_path(root, &full_name);
    let text = std::fs::read_to_string(&netlist).unwrap();
    let ports = subcircuit_ports(&text, &full_name);

    // RESET_B released at 0.3 ns and D up at 0.6 ns, CLK up at 2 ns and down at 3.5 ns, D down at 4 ns and CLK up at 5.5 ns
    let (first, clock_fall, second, end) = (2e-9, 3.5e-9, 5.5e-9, 7e-9);
    let side = 20e-12;
    let shapes = BTreeMap::from([
        ("VPWR", format!("{vdd}")),
        ("VPB", format!("{vdd}")),
        ("VGND", "0".to_string()),
        ("VNB", "0".to_string()),
        ("SCD", "0".to_string()),
        ("SCE", "0".to_string()),
        ("RESET_B", format!("pwl(0 0 0.3n 0 {:e} {vdd})", 0.3e-9 + side)),
        ("D", format!("pwl(0 0 0.6n 0 {:e} {vdd} 4n {vdd} {:e} 0)", 0.6e-9 + side, 4e-9 + side)),
        ("CLK", format!("pwl(0 0 {first:e} 0 {:e} {vdd} {clock_fall:e} {vdd} {:e} 0 {second:e} 0 {:e} {vdd})", first + up, clock_fall + down, second + up)),
    ]);
    let mut lines = vec![
        format!("* {full_name} CLK to Q, RESET_B=1 SCD=0 SCE=0, {vdd} V, slew {slew:e} s, load {load:e} F, written in the test"),
        spice::model_cards(&profile.model_library().unwrap(), &profile.process, &text).unwrap().join("\n"),
        format!(".include \"{}\"", netlist.display()),
    ];
    for port in &ports {
        let node = spice::node(port);
        match shapes.get(port.as_str()) {
            Some(shape) => lines.push(format!("v{node} {node} 0 {shape}")),
            None => {
                assert_eq!(port, "Q", "{ports:?}");
                lines.push(format!("c{node} {node} 0 {load:e}"));
            }
        }
    }
    assert_eq!(ports.len(), shapes.len() + 1, "{ports:?}");
    lines.push(format!("xdut {} {full_name}", ports.iter().map(|port| spice::node(port)).collect::<Vec<_>>().join(" ")));

    // Gear at a tenth of the project's tolerances and half its trtol, with a largest step of 1 ps
    let half = vdd / 2.0;
    lines.extend([
        ".temp 25".to_string(),
        ".option method=gear reltol=5e-5 abstol=1e-13 vntol=1e-7 chgtol=1e-17 trtol=0.25".to_string(),
        format!(".tran 0.1p {end:e} 0 1p"),
        format!(".meas tran q_cleared find v(q) at={first:e}"),
        format!(".meas tran q_held find v(q) at={second:e}"),
        format!(".meas tran q_end find v(q) at={end:e}"),
        format!(".meas tran delay_rise trig v(clk) val={half} rise=1 targ v(q) val={half} rise=1"),
        format!(".meas tran delay_fall trig v(clk) val={half} rise=2 targ v(q) val={half} fall=1"),
        ".end".to_string(),
    ]);
    let stdout = run_fresh(&root.join("build/runs/fresh-sdfrtp_4"), &profile, &lines);
    let names = ["q_cleared", "q_held", "q_end", "delay_rise", "delay_fall"];
    let results = meas_results(&stdout, &names);
    let value = |name: &str| results[name].unwrap_or_else(|| panic!("the fresh deck gave no {name}: {stdout}"));

    // Q must sit at its rail before each clock edge and at the end
    println!("  fresh deck Q: {:.4} V before the first edge, {:.4} V before the second, {:.4} V at the end", value("q_cleared"), value("q_held"), value("q_end"));
    assert!(bench::settled(value("q_cleared"), false, vdd) && bench::settled(value("q_held"), true, vdd) && bench::settled(value("q_end"), false, vdd), "{results:?}");
    let fresh = [value("delay_rise"), value("delay_fall")];
    check_against_a_fresh_deck(found, fresh);

    // a factor of two either way fails
    for (by_bench, here) in found.into_iter().zip(fresh) {
        assert!(!delays_agree(2.0 * by_bench, here) && !delays_agree(by_bench, 2.0 * here), "{by_bench} against {here}");
    }
}

// The card check's sweeps of nfet_01v8 w=0.65 l=0.15 and pfet_01v8_hvt w=1 l=0.15 at 25 C against operating points
// written here, 5 mV apart at |Vds| = 50 mV: at the reported threshold the drain current is 100 nA times W/L within
// 2%, and the largest difference quotient of the current equals the reported transconductance within 2%.
#[test]
fn the_card_checks_sweeps_agree_with_operating_points_written_here() {
    use devices::{NFET, PFET};
    use valley_temp::methods::card_check::{self, Device};
    let folder = tempfile::tempdir().unwrap();
    let root = folder.path();
    copy_templates(root);
    let profile = profile_of("card", &[], 1.8, &[25.0]);
    for (model, w, sign) in [(NFET, 0.65, 1.0), (PFET, 1.0, -1.0)] {
        let device = Device { model: model.into(), w, l: 0.15 };
        let found = card_check::simulate(root, &profile, model, &[&device], &[25.0]).unwrap();
        let measured = &found[&(0, 25f64.to_bits())];
        println!("{model}: threshold {:.4} V at 100 nA W/L, largest gm {:.3} uS, vth {:?}", measured.constant_current, measured.transconductance * 1e6, measured.thresholds);

        // operating points from 0 to 1.8 V, then one at the reported threshold
        let line = format!("x1 d g 0 0 {model} w={w} l=0.15 nrd=0 nrs=0");
        let cards = spice::model_cards(&profile.model_library().unwrap(), "tt", &line).unwrap();
        let gates: Vec<f64> = (0..=360).map(|step| step as f64 * 0.005).chain([measured.constant_current]).collect();
        let points: Vec<String> = gates
            .iter()
            .enumerate()
            .map(|(job, vgs)| format!("alter vg dc={}\nop\nlet drain = abs(i(vd))\necho \"RESULT job={job} id=$&drain\"\ndestroy all", sign * vgs))
            .collect();
        let deck = format!(
            "* operating points of {model}\n{}\nvg g 0 0\nvd d 0 {}\n{line}\n.option {}\n.control\necho \"VALLEY loaded\"\noption temp=25\n{}\nquit\n.endc\n.end\n",
            cards.join("\n"),
            sign * 0.05,
            spice::SETTINGS.options(),
            points.join("\n")
        );
        let outcome = session::run(&root.join("build/runs").join(model), &deck, gates.len(), &|| {}).unwrap();
        let current = |job: usize| figures(&outcome.lines, job)["id"].unwrap();
        let target = 100e-9 * w / 0.15;
        let at_threshold = current(gates.len() - 1);
        println!("  {at_threshold:e} A at the reported threshold against {target:e} A");
        assert!((at_threshold / target - 1.0).abs() < 0.02, "{model}: {at_threshold:e} A at the reported threshold, not {target:e} A");
        let quotient = (1..gates.len() - 2).map(|job| (current(job + 1) - current(job - 1)) / 0.01).fold(0.0, f64::max);
        println!("  largest difference quotient {:.3} uS", quotient * 1e6);
        assert!((quotient / measured.transconductance - 1.0).abs() < 0.02, "{model}: {quotient:e} S against {:e} S", measured.transconductance);
    }
}
