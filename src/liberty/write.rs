// Liberty writer

use super::{Cell, Header};
use crate::profile::Corner;
use crate::table::{Form, Table};
use anyhow::{Context, Result, bail};
use std::collections::{BTreeMap, BTreeSet};
use std::fmt::Write;

// the names of one timing group
#[derive(Clone, Copy, Debug)]
pub struct Timing<'a> {
    pub id: &'a str,
    pub related: &'a str,
    pub pin: &'a str,
    pub timing_type: &'a str,
    pub sense: &'a str,
    pub when: &'a str,
    pub sdf_cond: &'a str,
}

pub struct CellOut<'a> {
    pub structure: &'a Cell,
    pub arcs: Vec<(Timing<'a>, BTreeMap<Form, Table>)>,
    // max_capacitance of each output pin, in farads
    pub max_capacitance: BTreeMap<String, f64>,
    // rise and fall capacitance of each input pin and three-state output
    pub capacitance: BTreeMap<String, PinLoad>,
}

// in farads
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct PinLoad {
    pub rise: f64,
    pub fall: f64,
}

fn quoted(text: &str) -> String {
    format!("\"{text}\"")
}

fn number(value: f64) -> String {
    let text = format!("{value:.10}");
    if text == "-0.0000000000" { "0.0000000000".to_string() } else { text }
}

fn list(values: &[f64], scale: f64) -> String {
    quoted(&values.iter().map(|value| number(value / scale)).collect::<Vec<_>>().join(", "))
}

// the supply of a voltage_map name: the library's nominal supply becomes the corner's, ground stays ground
fn mapped(header: &Header, volts: f64, vdd: f64) -> Result<f64> {
    if volts == 0.0 {
        Ok(0.0)
    } else if (volts - header.nom_voltage).abs() < 1e-9 {
        Ok(vdd)
    } else {
        bail!("voltage_map holds {volts} V, which is neither ground nor the nominal {} V", header.nom_voltage)
    }
}

pub fn library(name: &str, comment: &str, header: &Header, corner: &Corner, cells: &[CellOut]) -> Result<String> {
    let time = super::read::time_scale(header)?;
    let capacitance = super::read::cap_scale(header)?;
    let thresholds = &header.thresholds;
    let mut text = String::new();

    // header, as read, with the corner's conditions
    writeln!(text, "/* {comment} */")?;
    writeln!(text, "library ({}) {{", quoted(name))?;
    writeln!(text, "    technology ({});", quoted(&header.technology))?;
    writeln!(text, "    delay_model : {};", quoted(&header.delay_model))?;
    for (key, value) in [
        ("time_unit", &header.time_unit),
        ("voltage_unit", &header.voltage_unit),
        ("current_unit", &header.current_unit),
        ("pulling_resistance_unit", &header.pulling_resistance_unit),
        ("leakage_power_unit", &header.leakage_power_unit),
    ] {
        writeln!(text, "    {key} : {};", quoted(value))?;
    }
    writeln!(text, "    capacitive_load_unit ({}, {});", number(header.capacitive_load_unit.0), quoted(&header.capacitive_load_unit.1))?;
    for (key, value) in [
        ("input_threshold_pct_fall", thresholds.input_fall),
        ("input_threshold_pct_rise", thresholds.input_rise),
        ("output_threshold_pct_fall", thresholds.output_fall),
        ("output_threshold_pct_rise", thresholds.output_rise),
        ("slew_lower_threshold_pct_fall", thresholds.slew_lower_fall),
        ("slew_lower_threshold_pct_rise", thresholds.slew_lower_rise),
        ("slew_upper_threshold_pct_fall", thresholds.slew_upper_fall),
        ("slew_upper_threshold_pct_rise", thresholds.slew_upper_rise),
        ("slew_derate_from_library", header.slew_derate_from_library),
        ("default_max_transition", header.default_max_transition),
        ("nom_process", header.nom_process),
        ("nom_temperature", corner.temp),
        ("nom_voltage", corner.vdd),
    ] {
        writeln!(text, "    {key} : {};", number(value))?;
    }
    writeln!(text, "    operating_conditions ({}) {{", quoted(&corner.name))?;
    writeln!(text, "        process : {};", number(header.nom_process))?;
    writeln!(text, "        temperature : {};", number(corner.temp))?;
    writeln!(text, "        voltage : {};", number(corner.vdd))?;
    writeln!(text, "    }}")?;
    writeln!(text, "    default_operating_conditions : {};", quoted(&corner.name))?;
    for (rail, volts) in &header.voltage_map {
        writeln!(text, "    voltage_map ({}, {});", quoted(rail), number(mapped(header, *volts, corner.vdd)?))?;
    }

    // templates
    let waveform = &header.driver_waveform;
    writeln!(text, "    lu_table_template ({}) {{", quoted(&waveform.template))?;
    writeln!(text, "        variable_1 : {};", waveform.variable_1)?;
    writeln!(text, "        variable_2 : {};", waveform.variable_2)?;
    writeln!(text, "        index_1 ({});", placeholder(waveform.index_1.len()))?;
    writeln!(text, "        index_2 ({});", placeholder(waveform.index_2.len()))?;
    writeln!(text, "    }}")?;
    let mut sizes = BTreeSet::new();
    for cell in cells {
        for (_, tables) in &cell.arcs {
            for table in tables.values() {
                sizes.insert((table.slews.len(), table.loads.len()));
            }
        }
    }
    for (slews, loads) in &sizes {
        writeln!(text, "    lu_table_template ({}) {{", quoted(&template(*slews, *loads)))?;
        writeln!(text, "        variable_1 : input_net_transition;")?;
        writeln!(text, "        variable_2 : total_output_net_capacitance;")?;
        writeln!(text, "        index_1 ({});", placeholder(*slews))?;
        writeln!(text, "        index_2 ({});", placeholder(*loads))?;
        writeln!(text, "    }}")?;
    }
    writeln!(text, "    normalized_driver_waveform ({}) {{", quoted(&waveform.template))?;
    writeln!(text, "        driver_waveform_name : {};", quoted(&waveform.name))?;
    writeln!(text, "        index_1 ({});", list(&waveform.index_1, 1.0))?;
    writeln!(text, "        index_2 ({});", list(&waveform.index_2, 1.0))?;
    write_values(&mut text, "        ", &waveform.values, 1.0)?;
    writeln!(text, "    }}")?;

    for cell in cells {
        write_cell(&mut text, cell, time, capacitance)?;
    }
    writeln!(text, "}}")?;
    Ok(text)
}

fn template(slews: usize, loads: usize) -> String {
    format!("valley_delay_{slews}_{loads}")
}

fn placeholder(count: usize) -> String {
    quoted(&(1..=count).map(|value| value.to_string()).collect::<Vec<_>>().join(", "))
}

fn write_values(text: &mut String, indent: &str, rows: &[Vec<f64>], scale: f64) -> Result<()> {
    let lines: Vec<String> = rows.iter().map(|row| list(row, scale)).collect();
    writeln!(text, "{indent}values ({});", lines.join(&format!(", \\\n{indent}    ")))?;
    Ok(())
}

fn write_cell(text: &mut String, cell: &CellOut, time: f64, capacitance: f64) -> Result<()> {
    let structure = cell.structure;
    writeln!(text, "    cell ({}) {{", quoted(&structure.name))?;
    writeln!(text, "        area : {};", number(structure.area))?;
    if let Some(footprint) = &structure.footprint {
        writeln!(text, "        cell_footprint : {};", quoted(footprint))?;
    }
    for (key, value) in [("driver_waveform_fall", &structure.driver_waveform_fall), ("driver_waveform_rise", &structure.driver_waveform_rise)] {
        if let Some(value) = value {
            writeln!(text, "        {key} : {};", quoted(value))?;
        }
    }
    for pin in &structure.pg_pins {
        writeln!(text, "        pg_pin ({}) {{", quoted(&pin.name))?;
        writeln!(text, "            pg_type : {};", quoted(&pin.pg_type))?;
        writeln!(text, "            voltage_name : {};", quoted(&pin.voltage_name))?;
        if let Some(bias) = &pin.related_bias_pin {
            writeln!(text, "            related_bias_pin : {};", quoted(bias))?;
        }
        if let Some(connection) = &pin.physical_connection {
            writeln!(text, "            physical_connection : {};", quoted(connection))?;
        }
        writeln!(text, "        }}")?;
    }

    // storage group, as read
    if let Some(storage) = &structure.ff {
        let names: Vec<String> = storage.names.iter().map(|name| quoted(name)).collect();
        writeln!(text, "        {} ({}) {{", storage.kind, names.join(","))?;
        for (key, value) in &storage.attributes {
            writeln!(text, "            {key} : {};", quoted(value))?;
        }
        writeln!(text, "        }}")?;
    }

    // the last slew index of the tables that each pin takes part in
    let mut last_slew: BTreeMap<&str, f64> = BTreeMap::new();
    for (arc, tables) in &cell.arcs {
        for table in tables.values() {
            let slew = table.slews[table.slews.len() - 1];
            for pin in [arc.related, arc.pin] {
                let known = last_slew.entry(pin).or_insert(slew);
                *known = known.max(slew);
            }
        }
        if !cell.max_capacitance.contains_key(arc.pin) {
            bail!("{}: output {} has arcs and no max_capacitance", structure.name, arc.pin);
        }
    }

    for pin in &structure.pins {
        writeln!(text, "        pin ({}) {{", quoted(&pin.name))?;
        writeln!(text, "            direction : {};", quoted(&pin.direction))?;
        if pin.clock {
            writeln!(text, "            clock : true;")?;
        }
        if let Some(role) = &pin.nextstate_type {
            writeln!(text, "            nextstate_type : {};", quoted(role))?;
        }
        if let Some(function) = &pin.function {
            writeln!(text, "            function : {};", quoted(function))?;
        }
        if let Some(three_state) = &pin.three_state {
            writeln!(text, "            three_state : {};", quoted(three_state))?;
        }
        if let Some(power_down) = &pin.power_down_function {
            writeln!(text, "            power_down_function : {};", quoted(power_down))?;
        }
        writeln!(text, "            related_power_pin : {};", quoted(&pin.related_power_pin))?;
        writeln!(text, "            related_ground_pin : {};", quoted(&pin.related_ground_pin))?;

        // pin capacitance, the mean of rise and fall
        let input = pin.direction == "input";
        if input || pin.three_state.is_some() {
            let load = cell.capacitance.get(&pin.name).with_context(|| format!("{}: pin {} has no capacitance", structure.name, pin.name))?;
            writeln!(text, "            capacitance : {};", number((load.rise + load.fall) / 2.0 / capacitance))?;
            if input {
                writeln!(text, "            rise_capacitance : {};", number(load.rise / capacitance))?;
                writeln!(text, "            fall_capacitance : {};", number(load.fall / capacitance))?;
            }
        }
        if let Some(load) = cell.max_capacitance.get(&pin.name) {
            writeln!(text, "            max_capacitance : {};", number(load / capacitance))?;
        }
        if let Some(slew) = last_slew.get(pin.name.as_str()) {
            writeln!(text, "            max_transition : {};", number(slew / time))?;
        }
        for (arc, tables) in cell.arcs.iter().filter(|(arc, _)| arc.pin == pin.name) {
            if arc.timing_type == "combinational" {
                let function = pin.function.as_deref().with_context(|| format!("{}: output {} has arcs and no function", structure.name, pin.name))?;
                let sense = super::function::check_sense(function, arc.when, arc.related, arc.sense);
                sense.with_context(|| format!("{}: arc {} to {}", structure.name, arc.id, pin.name))?;
            }
            writeln!(text, "            timing () {{")?;
            writeln!(text, "                related_pin : {};", quoted(arc.related))?;
            writeln!(text, "                timing_type : {};", quoted(arc.timing_type))?;
            writeln!(text, "                timing_sense : {};", quoted(arc.sense))?;
            writeln!(text, "                when : {};", quoted(arc.when))?;
            writeln!(text, "                sdf_cond : {};", quoted(arc.sdf_cond))?;
            for form in Form::of(arc.timing_type).iter().copied() {
                let table = tables.get(&form).with_context(|| format!("{}: arc {} has no {}", structure.name, arc.id, form.liberty_name()))?;
                writeln!(text, "                {} ({}) {{", form.liberty_name(), quoted(&template(table.slews.len(), table.loads.len())))?;
                writeln!(text, "                    index_1 ({});", list(&table.slews, time))?;
                writeln!(text, "                    index_2 ({});", list(&table.loads, capacitance))?;
                write_values(text, "                    ", &table.values, time)?;
                writeln!(text, "                }}")?;
            }

            // A disabled output drives nothing, so it has no slew; OpenSTA warns on a disable arc without
            // transition tables, and Liberty's scalar zero says that no transition follows.
            if arc.timing_type == "three_state_disable" {
                for form in [Form::RiseTransition, Form::FallTransition] {
                    writeln!(text, "                {} (\"scalar\") {{", form.liberty_name())?;
                    writeln!(text, "                    values (\"0.0000000000\");")?;
                    writeln!(text, "                }}")?;
                }
            }
            writeln!(text, "            }}")?;
        }
        writeln!(text, "        }}")?;
    }
    writeln!(text, "    }}")?;
    Ok(())
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::liberty::{Group, parse, read};

    const SMALL: &str = include_str!("../../tests/cases/liberty/small.lib");

    fn timing(related: &'static str) -> Timing<'static> {
        let (when, sdf_cond) = if related == "A" { ("B", "B == 1'b1") } else { ("A", "A == 1'b1") };
        Timing { id: related, related, pin: "Y", timing_type: "combinational", sense: "negative_unate", when, sdf_cond }
    }

    // four tables whose last slew is the given one for each form
    fn tables(last_slews: [f64; 4]) -> BTreeMap<Form, Table> {
        let loads = vec![1e-15, 4e-15];
        let values = vec![vec![20e-12, 30e-12], vec![40e-12, 50e-12]];
        Form::ALL.into_iter().zip(last_slews).map(|(form, last)| (form, Table::new(vec![10e-12, last], loads.clone(), values.clone()).unwrap())).collect()
    }

    fn written(order: [(&'static str, f64); 2], limit: Option<f64>) -> Result<(String, Group)> {
        written_with(order.map(|(related, slew)| (related, [slew; 4])), limit)
    }

    fn written_with(order: [(&'static str, [f64; 4]); 2], limit: Option<f64>) -> Result<(String, Group)> {
        let shipped = parse::parse(SMALL).unwrap();
        let header = read::header(&shipped).unwrap();
        let cell = read::cell(&shipped, &header, "small_nand2").unwrap();
        let arcs = order.iter().map(|(related, slews)| (timing(related), tables(*slews))).collect();
        let max_capacitance = limit.map(|farads| ("Y".to_string(), farads)).into_iter().collect();
        let out = CellOut { structure: &cell, arcs, max_capacitance, capacitance: inputs() };
        let corner = Corner::new("tt", 1.2, 45.0);
        let text = library("valley_direct__tt_045C_1v20", "written by a test", &header, &corner, &[out])?;
        let group = parse::parse(&text).unwrap();
        Ok((text, group))
    }

    #[test]
    fn the_header_is_copied_with_the_corner_conditions() {
        let (text, group) = written([("A", 100e-12), ("B", 100e-12)], Some(3e-15)).unwrap();
        assert!(text.starts_with("/* written by a test */\n"));
        let header = read::header(&group).unwrap();
        let shipped = read::header(&parse::parse(SMALL).unwrap()).unwrap();
        assert_eq!((header.time_unit.as_str(), &header.capacitive_load_unit), (shipped.time_unit.as_str(), &shipped.capacitive_load_unit));
        assert_eq!(header.thresholds, shipped.thresholds);
        assert_eq!(header.driver_waveform, shipped.driver_waveform);
        assert_eq!((header.nom_voltage, header.nom_temperature), (1.2, 45.0));
        assert_eq!(header.voltage_map, [("VGND".to_string(), 0.0), ("VPWR".to_string(), 1.2)]);
    }

    #[test]
    fn a_written_arc_whose_sense_does_not_match_the_function_fails() {
        written([("A", 100e-12), ("B", 100e-12)], Some(3e-15)).unwrap();
        let shipped = parse::parse(SMALL).unwrap();
        let header = read::header(&shipped).unwrap();
        let cell = read::cell(&shipped, &header, "small_nand2").unwrap();
        let swapped = Timing { sense: "positive_unate", ..timing("A") };
        let out = CellOut { structure: &cell, arcs: vec![(swapped, tables([100e-12; 4]))], max_capacitance: [("Y".to_string(), 3e-15)].into(), capacitance: inputs() };
        let error = format!("{:#}", library("valley_direct__tt_045C_1v20", "written by a test", &header, &Corner::new("tt", 1.2, 45.0), &[out]).unwrap_err());
        assert!(error.contains("positive_unate from A does not match"), "{error}");
    }

    #[test]
    fn max_transition_is_the_greatest_last_slew_in_either_order() {
        for order in [[("A", 100e-12), ("B", 200e-12)], [("A", 200e-12), ("B", 100e-12)]] {
            let (_, group) = written(order, Some(3e-15)).unwrap();
            let cell = group.all("cell").next().unwrap();
            let output = cell.all("pin").find(|pin| pin.name() == Some("Y")).unwrap();
            // 3 fF in units of 10 fF, and 200 ps in units of 100 ps
            assert_eq!(output.simple("max_capacitance"), Some("0.3000000000"));
            assert_eq!(output.simple("max_transition"), Some("2.0000000000"));
            let timing: Vec<&Group> = output.all("timing").collect();
            assert_eq!(timing.len(), 2);
            assert!(timing.iter().all(|group| group.simple("when").is_some() && group.simple("sdf_cond").is_some()));
        }
    }

    #[test]
    fn max_transition_takes_the_greatest_table_of_each_pin_in_either_order() {
        let slow_rise = [100e-12, 100e-12, 100e-12, 300e-12];
        let slow_fall = [100e-12, 300e-12, 100e-12, 100e-12];
        for (first, second) in [(slow_rise, [200e-12; 4]), ([200e-12; 4], slow_fall)] {
            let (_, group) = written_with([("A", first), ("B", second)], Some(3e-15)).unwrap();
            let cell = group.all("cell").next().unwrap();
            let max_transition = |name: &str| cell.all("pin").find(|pin| pin.name() == Some(name)).unwrap().simple("max_transition").map(str::to_string);
            let expected = |slews: [f64; 4]| if slews.iter().any(|slew| *slew > 250e-12) { "3.0000000000" } else { "2.0000000000" };
            assert_eq!(max_transition("A").as_deref(), Some(expected(first)));
            assert_eq!(max_transition("B").as_deref(), Some(expected(second)));
            assert_eq!(max_transition("Y").as_deref(), Some("3.0000000000"));
        }
    }

    // A loads 1.5 fF rising and 2.5 fF falling; B loads 3 fF rising and 1 fF falling
    fn inputs() -> BTreeMap<String, PinLoad> {
        [("A".to_string(), PinLoad { rise: 1.5e-15, fall: 2.5e-15 }), ("B".to_string(), PinLoad { rise: 3e-15, fall: 1e-15 })].into()
    }

    fn small_nand2() -> (Header, Cell) {
        let shipped = parse::parse(SMALL).unwrap();
        let header = read::header(&shipped).unwrap();
        let cell = read::cell(&shipped, &header, "small_nand2").unwrap();
        (header, cell)
    }

    // the cell's pins as written
    fn pins_of(header: &Header, cell: &Cell, capacitance: BTreeMap<String, PinLoad>) -> Result<Vec<Group>> {
        let out = CellOut { structure: cell, arcs: Vec::new(), max_capacitance: BTreeMap::new(), capacitance };
        let text = library("valley_direct__tt_045C_1v20", "written by a test", header, &Corner::new("tt", 1.2, 45.0), &[out])?;
        let group = parse::parse(&text).unwrap();
        Ok(group.all("cell").next().unwrap().all("pin").cloned().collect())
    }

    #[test]
    fn a_flip_flop_keeps_its_ff_group_clock_and_pin_roles() {
        let shipped = parse::parse(include_str!("../../tests/cases/liberty/scan_flop.lib")).unwrap();
        let header = read::header(&shipped).unwrap();
        let cell = read::cell(&shipped, &header, "small_sdfrtp").unwrap();
        let arc = Timing { id: "CLK_Q_rising", related: "CLK", pin: "Q", timing_type: "rising_edge", sense: "non_unate", when: "RESET_B&!SCE", sdf_cond: "RESET_B == 1'b1 && SCE == 1'b0" };
        let load = PinLoad { rise: 2e-15, fall: 2e-15 };
        let capacitance = ["CLK", "D", "RESET_B", "SCD", "SCE"].into_iter().map(|pin| (pin.to_string(), load)).collect();
        let out = CellOut { structure: &cell, arcs: vec![(arc, tables([1.6e-10; 4]))], max_capacitance: [("Q".to_string(), 4e-15)].into(), capacitance };
        let text = library("valley_direct__tt_025C_1v80", "written by a test", &header, &Corner::new("tt", 1.8, 25.0), &[out]).unwrap();
        println!("{text}");
        let written = parse::parse(&text).unwrap();
        let again = read::cell(&written, &read::header(&written).unwrap(), "small_sdfrtp").unwrap();
        assert_eq!(again.ff, cell.ff);
        let roles = |found: &crate::liberty::Cell| found.pins.iter().map(|pin| (pin.name.clone(), pin.clock, pin.nextstate_type.clone())).collect::<Vec<_>>();
        assert_eq!(roles(&again), roles(&cell));
        assert!(again.pins.iter().any(|pin| pin.clock));
        assert!(text.contains("timing_type : \"rising_edge\";"));
    }

    #[test]
    fn input_capacitance_is_written_in_the_library_unit() {
        let (header, cell) = small_nand2();
        let pins = pins_of(&header, &cell, inputs()).unwrap();
        let attributes = |name: &str| {
            let pin = pins.iter().find(|pin| pin.name() == Some(name)).unwrap();
            ["capacitance", "rise_capacitance", "fall_capacitance"].map(|key| pin.simple(key).map(str::to_string))
        };
        // in units of 10 fF
        assert_eq!(attributes("A"), [Some("0.2000000000".into()), Some("0.1500000000".into()), Some("0.2500000000".into())]);
        assert_eq!(attributes("B"), [Some("0.2000000000".into()), Some("0.3000000000".into()), Some("0.1000000000".into())]);
        assert_eq!(attributes("Y"), [None, None, None]);
    }

    #[test]
    fn an_input_without_its_capacitance_fails() {
        let (header, cell) = small_nand2();
        let mut lacking = inputs();
        lacking.remove("B");
        let error = pins_of(&header, &cell, lacking).unwrap_err().to_string();
        assert!(error.contains("pin B has no capacitance"), "{error}");
    }

    #[test]
    fn a_three_state_output_carries_its_capacitance() {
        let (header, mut cell) = small_nand2();
        let output = cell.pins.iter_mut().find(|pin| pin.name == "Y").unwrap();
        output.three_state = Some("B".into());
        let error = pins_of(&header, &cell, inputs()).unwrap_err().to_string();
        assert!(error.contains("pin Y has no capacitance"), "{error}");

        let mut all = inputs();
        all.insert("Y".into(), PinLoad { rise: 4e-15, fall: 2e-15 });
        let pins = pins_of(&header, &cell, all).unwrap();
        let output = pins.iter().find(|pin| pin.name() == Some("Y")).unwrap();
        assert_eq!(output.simple("three_state"), Some("B"));
        assert_eq!(output.simple("capacitance"), Some("0.3000000000"));
        assert_eq!((output.simple("rise_capacitance"), output.simple("fall_capacitance")), (None, None));
    }

    #[test]
    fn a_disable_arc_has_delay_tables_and_scalar_transitions() {
        let shipped = parse::parse(SMALL).unwrap();
        let header = read::header(&shipped).unwrap();
        let cell = read::cell(&shipped, &header, "small_nand2").unwrap();
        let disable = Timing { timing_type: "three_state_disable", sense: "positive_unate", ..timing("A") };
        let delays: BTreeMap<Form, Table> = tables([100e-12; 4]).into_iter().filter(|(form, _)| form.is_delay()).collect();
        let out = CellOut { structure: &cell, arcs: vec![(disable, delays)], max_capacitance: [("Y".to_string(), 3e-15)].into(), capacitance: inputs() };
        let text = library("x", "x", &header, &Corner::new("tt", 1.2, 45.0), &[out]).unwrap();
        let group = parse::parse(&text).unwrap();
        let timing = group.all("cell").next().unwrap().all("pin").find(|pin| pin.name() == Some("Y")).unwrap().all("timing").next().unwrap();
        let kinds: Vec<(&str, Option<&str>)> = timing.groups.iter().map(|table| (table.kind.as_str(), table.name())).collect();
        assert_eq!(kinds[..2], [("cell_rise", Some("valley_delay_2_2")), ("cell_fall", Some("valley_delay_2_2"))]);
        assert_eq!(kinds[2..], [("rise_transition", Some("scalar")), ("fall_transition", Some("scalar"))]);
    }

    #[test]
    fn an_output_without_its_load_limit_fails() {
        let error = written([("A", 100e-12), ("B", 100e-12)], None).unwrap_err().to_string();
        assert!(error.contains("no max_capacitance"), "{error}");
    }

    #[test]
    fn a_voltage_map_entry_that_is_no_rail_fails() {
        let shipped = parse::parse(&SMALL.replace("voltage_map(\"VGND\", 0.0);", "voltage_map(\"VGND\", 0.0);\n    voltage_map(\"VHALF\", 0.9);")).unwrap();
        let header = read::header(&shipped).unwrap();
        let error = library_text(&header).unwrap_err().to_string();
        assert!(error.contains("0.9"), "{error}");
    }

    fn library_text(header: &Header) -> Result<String> {
        library("x", "x", header, &Corner::new("tt", 1.2, 45.0), &[])
    }
}
