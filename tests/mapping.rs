// Yosys mapping onto small libraries

use std::path::{Path, PathBuf};
use valley_temp::characterise::library;
use valley_temp::characterise::planned::Plan;
use valley_temp::liberty::Header;
use valley_temp::paths;
use valley_temp::profile::{Corner, Profile};

fn project() -> PathBuf {
    PathBuf::from(env!("CARGO_MANIFEST_DIR"))
}

// A root of its own with the Yosys template and the sample design, and a plan whose corners take their direct
// libraries from tests/cases/liberty (None leaves a corner without one)
fn prepare(corners: &[(Corner, Option<&str>)]) -> (tempfile::TempDir, Plan) {
    let folder = tempfile::tempdir().unwrap();
    let root = folder.path();
    for file in [paths::TEMPLATE, "designs/sample_map.v"] {
        std::fs::create_dir_all(root.join(file).parent().unwrap()).unwrap();
        std::fs::copy(project().join(file), root.join(file)).unwrap();
    }
    for (corner, source) in corners {
        if let Some(source) = source {
            let target = library::path(&root.join("build/sample"), &corner.name);
            std::fs::create_dir_all(target.parent().unwrap()).unwrap();
            std::fs::copy(project().join("tests/cases/liberty").join(format!("{source}.lib")), target).unwrap();
        }
    }
    let profile: Profile = toml::from_str(include_str!("../profiles/sample.toml")).unwrap();
    let plan = Plan {
        profile,
        header: Header::default(),
        corners: corners.iter().map(|(corner, _)| corner.clone()).collect(),
        checked: vec![],
        cells: vec![],
        axes: vec![],
    };
    (folder, plan)
}

fn typical() -> Corner {
    Corner::new("tt", 1.8, 25.0)
}

fn low() -> Corner {
    Corner::new("tt", 1.2, 25.0)
}

// the stage's error on one library
fn failure(source: &str) -> String {
    println!("mapping sample_map onto {source}.lib");
    let (folder, plan) = prepare(&[(typical(), Some(source))]);
    let error = format!("{:#}", paths::run(folder.path(), &plan).unwrap_err());
    println!("{error}");
    assert!(error.contains("valley_direct__tt_025C_1v80 (build/sample/lib/direct/tt_025C_1v80/valley_direct__tt_025C_1v80.lib)"), "{error}");
    assert!(folder.path().join("build/sample/paths/tt_025C_1v80/yosys.log").is_file());
    assert!(!folder.path().join("build/sample/paths/tt_025C_1v80/sample_map.v").exists());
    error
}

fn netlist_cells(root: &Path, corner: &str) -> Vec<String> {
    let text = std::fs::read_to_string(paths::folder(&root.join("build/sample"), corner).join("sample_map.v")).unwrap();
    paths::instances(&text).unwrap().into_iter().map(|instance| instance.cell).collect()
}

#[test]
fn a_library_with_an_inverter_a_buffer_and_a_nand_maps() {
    println!("mapping sample_map onto inverter_buffer_nand.lib");
    let (folder, plan) = prepare(&[(typical(), Some("inverter_buffer_nand"))]);
    paths::run(folder.path(), &plan).unwrap();
    let cells = netlist_cells(folder.path(), "tt_025C_1v80");
    assert!(!cells.is_empty());
    assert!(cells.iter().all(|cell| ["small_inv", "small_buf", "small_nand2"].contains(&cell.as_str())), "{cells:?}");
    let script = std::fs::read_to_string(folder.path().join("build/sample/paths/tt_025C_1v80/map.ys")).unwrap();
    assert!(script.contains("abc -liberty build/sample/lib/direct/tt_025C_1v80/valley_direct__tt_025C_1v80.lib"), "{script}");
}

#[test]
fn a_library_without_a_buffer_fails_and_says_so() {
    // ABC refuses a library of two functions
    let error = failure("inverter_nand");
    assert!(error.contains("Library with only 2 cell classes cannot be used"), "{error}");
    assert!(error.contains("lacks a buffer and a third function (it holds 2)"), "{error}");

    // ABC stops on a segmentation fault with three functions
    let error = failure("inverter_nand_nor");
    assert!(error.contains("ABC failed with status B"), "{error}");
    assert!(error.contains("lacks a buffer, and"), "{error}");
}

#[test]
fn a_library_without_a_two_input_gate_fails_and_says_so() {
    // the cells of the sample's tt_025C_1v80 library, clkinv_8 and buf_1
    let error = failure("inverter_buffer");
    assert!(error.contains("Library with only 2 cell classes cannot be used"), "{error}");
    assert!(error.contains("lacks a two-input AND or OR gate and a third function (it holds 2)"), "{error}");

    // ABC stops on a failed assertion when the only gate of several inputs is an a2bb2oi
    let error = failure("inverter_buffer_a2bb2oi");
    assert!(error.contains("Assertion") && error.contains("ABC failed with status 6"), "{error}");
    assert!(error.contains("lacks a two-input AND or OR gate, and"), "{error}");
}

#[test]
fn only_the_library_that_does_not_map_is_named() {
    println!("mapping sample_map onto a library that maps and one that does not");
    let (folder, plan) = prepare(&[(typical(), Some("inverter_buffer_nand")), (low(), Some("inverter_nand"))]);
    let error = format!("{:#}", paths::run(folder.path(), &plan).unwrap_err());
    assert!(error.contains("onto 1 of 2 direct libraries"), "{error}");
    assert!(error.contains("valley_direct__tt_025C_1v20") && !error.contains("valley_direct__tt_025C_1v80"), "{error}");
    assert!(!netlist_cells(folder.path(), "tt_025C_1v80").is_empty());
}

#[test]
fn a_corner_without_its_library_fails() {
    println!("mapping sample_map where one corner has no library");
    let (folder, plan) = prepare(&[(typical(), Some("inverter_buffer_nand")), (low(), None)]);
    let error = format!("{:#}", paths::run(folder.path(), &plan).unwrap_err());
    assert!(error.contains("1 of 2 corners") && error.contains("build/sample/lib/direct/tt_025C_1v20/valley_direct__tt_025C_1v20.lib"), "{error}");
}

#[test]
fn a_garbled_library_fails() {
    println!("mapping sample_map onto a library cut short");
    let (folder, plan) = prepare(&[(typical(), Some("inverter_buffer_nand"))]);
    let path = library::path(&folder.path().join("build/sample"), "tt_025C_1v80");
    let text = std::fs::read_to_string(&path).unwrap();
    std::fs::write(&path, &text[..text.len() / 2]).unwrap();
    let error = format!("{:#}", paths::run(folder.path(), &plan).unwrap_err());
    assert!(error.contains("valley_direct__tt_025C_1v80") && error.contains("cannot be read"), "{error}");
}

#[test]
fn a_profile_without_its_design_fails() {
    println!("mapping without a design");
    let (folder, mut plan) = prepare(&[(typical(), Some("inverter_buffer_nand"))]);
    std::fs::remove_file(folder.path().join("designs/sample_map.v")).unwrap();
    let error = format!("{:#}", paths::run(folder.path(), &plan).unwrap_err());
    assert!(error.contains("designs/sample_map.v") && error.contains("missing"), "{error}");
    plan.profile.designs.map = None;
    let error = format!("{:#}", paths::run(folder.path(), &plan).unwrap_err());
    assert!(error.contains("names no design"), "{error}");
}

#[test]
fn a_plan_made_before_designs_existed_reads_as_naming_none() {
    let (_folder, plan) = prepare(&[(typical(), None)]);
    let mut value = serde_json::to_value(&plan).unwrap();
    value["profile"].as_object_mut().unwrap().remove("designs").unwrap();
    let older: Plan = serde_json::from_value(value).unwrap();
    assert!(older.profile.designs.map.is_none());
}
