// Liberty reader

use anyhow::{Context, Result, anyhow, bail};

use super::parse::numbers;
use super::{Cell, DriverWaveform, Group, Header, KitTable, KitTiming, PgPin, Pin, Storage, Thresholds, Value};
use crate::table::{Form, Table};

const TIME_UNITS: [(&str, f64); 4] = [("1ps", 1e-12), ("10ps", 1e-11), ("100ps", 1e-10), ("1ns", 1e-9)];
const CAPACITANCE_UNITS: [(&str, f64); 2] = [("ff", 1e-15), ("pf", 1e-12)];
const VOLTAGE_UNITS: [&str; 4] = ["1V", "100mV", "10mV", "1mV"];
const CURRENT_UNITS: [&str; 7] = ["1uA", "10uA", "100uA", "1mA", "10mA", "100mA", "1A"];
const RESISTANCE_UNITS: [&str; 4] = ["1ohm", "10ohm", "100ohm", "1kohm"];
const POWER_UNITS: [&str; 10] = ["1mW", "100uW", "10uW", "1uW", "100nW", "10nW", "1nW", "100pW", "10pW", "1pW"];

// the delay table axes this reader accepts, in this order
const SLEW_AXIS: &str = "input_net_transition";
const LOAD_AXIS: &str = "total_output_net_capacitance";

pub fn header(library: &Group) -> Result<Header> {
    let name = library.name().ok_or_else(|| anyhow!("{} has no name", library.place()))?.to_string();

    // read the units
    let technology = match library.get("technology") {
        Some(Value::Simple(text)) => text.clone(),
        Some(Value::Complex(items)) if items.len() == 1 => items[0].clone(),
        Some(value) => bail!("technology {value:?} in {} is not one name", library.place()),
        None => bail!("attribute technology is missing from {}", library.place()),
    };
    let time_unit = unit(library, "time_unit", &TIME_UNITS.map(|(unit, _)| unit))?;
    let voltage_unit = unit(library, "voltage_unit", &VOLTAGE_UNITS)?;
    let current_unit = unit(library, "current_unit", &CURRENT_UNITS)?;
    let pulling_resistance_unit = unit(library, "pulling_resistance_unit", &RESISTANCE_UNITS)?;
    let leakage_power_unit = unit(library, "leakage_power_unit", &POWER_UNITS)?;
    let capacitive_load_unit = match library.complex("capacitive_load_unit") {
        Some([scale, unit]) if CAPACITANCE_UNITS.iter().any(|(known, _)| known == unit) => {
            let scale = number_text(scale).filter(|scale| *scale > 0.0);
            let scale =
                scale.ok_or_else(|| anyhow!("capacitive_load_unit in {} has a garbled scale", library.place()))?;
            (scale, unit.clone())
        }
        Some(items) => bail!("capacitive_load_unit {items:?} in {} is not a scale and ff or pf", library.place()),
        None => bail!("attribute capacitive_load_unit is missing from {}", library.place()),
    };

    // read the thresholds
    let thresholds = Thresholds {
        input_rise: percent(library, "input_threshold_pct_rise")?,
        input_fall: percent(library, "input_threshold_pct_fall")?,
        output_rise: percent(library, "output_threshold_pct_rise")?,
        output_fall: percent(library, "output_threshold_pct_fall")?,
        slew_lower_rise: percent(library, "slew_lower_threshold_pct_rise")?,
        slew_lower_fall: percent(library, "slew_lower_threshold_pct_fall")?,
        slew_upper_rise: percent(library, "slew_upper_threshold_pct_rise")?,
        slew_upper_fall: percent(library, "slew_upper_threshold_pct_fall")?,
    };

    // read the voltage map
    let mut voltage_map = Vec::new();
    for value in library.each("voltage_map") {
        match value {
            Value::Complex(items) if items.len() == 2 => {
                let voltage = number_text(&items[1])
                    .ok_or_else(|| anyhow!("voltage_map {items:?} in {} has a garbled voltage", library.place()))?;
                voltage_map.push((items[0].clone(), voltage));
            }
            _ => bail!("voltage_map {value:?} in {} is not a name and a voltage", library.place()),
        }
    }
    if voltage_map.is_empty() {
        bail!("attribute voltage_map is missing from {}", library.place());
    }

    Ok(Header {
        name,
        technology,
        delay_model: text(library, "delay_model")?.to_string(),
        time_unit,
        voltage_unit,
        current_unit,
        pulling_resistance_unit,
        leakage_power_unit,
        capacitive_load_unit,
        thresholds,
        slew_derate_from_library: positive(library, "slew_derate_from_library")?,
        nom_process: number(library, "nom_process")?,
        nom_temperature: number(library, "nom_temperature")?,
        nom_voltage: number(library, "nom_voltage")?,
        default_max_transition: positive(library, "default_max_transition")?,
        driver_waveform: driver_waveform(library)?,
        voltage_map,
    })
}

// seconds in one library time unit
pub fn time_scale(header: &Header) -> Result<f64> {
    TIME_UNITS
        .iter()
        .find(|(unit, _)| *unit == header.time_unit)
        .map(|(_, scale)| *scale)
        .ok_or_else(|| anyhow!("time_unit {} is not one of 1ps, 10ps, 100ps, 1ns", header.time_unit))
}

// farads in one capacitive load unit
pub fn cap_scale(header: &Header) -> Result<f64> {
    let (scale, unit) = &header.capacitive_load_unit;
    let farads = CAPACITANCE_UNITS
        .iter()
        .find(|(known, _)| known == unit)
        .map(|(_, farads)| *farads)
        .ok_or_else(|| anyhow!("capacitive_load_unit {unit} is neither ff nor pf"))?;
    if !(scale.is_finite() && *scale > 0.0) {
        bail!("capacitive_load_unit scale {scale} is not a positive number");
    }
    Ok(scale * farads)
}

pub fn cell_names(library: &Group) -> Vec<String> {
    library.all("cell").filter_map(Group::name).map(str::to_string).collect()
}

pub fn cell(library: &Group, header: &Header, name: &str) -> Result<Cell> {
    let group = find_cell(library, name)?;
    let scales = (time_scale(header)?, cap_scale(header)?);
    for kind in ["bus", "bundle"] {
        if group.all(kind).next().is_some() {
            bail!("{} holds a {kind} group, which this reader does not take", group.place());
        }
    }

    // read the supply pins
    let mut pg_pins = Vec::new();
    for pg_pin in group.all("pg_pin") {
        let read = PgPin {
            name: pg_pin.name().ok_or_else(|| anyhow!("{} has no name", pg_pin.place()))?.to_string(),
            pg_type: text(pg_pin, "pg_type")?.to_string(),
            voltage_name: text(pg_pin, "voltage_name")?.to_string(),
            related_bias_pin: pg_pin.simple("related_bias_pin").map(str::to_string),
            physical_connection: pg_pin.simple("physical_connection").map(str::to_string),
        };
        if !header.voltage_map.iter().any(|(voltage, _)| *voltage == read.voltage_name) {
            bail!("voltage_name {} of {} is not in the voltage_map", read.voltage_name, pg_pin.place());
        }
        pg_pins.push(read);
    }

    // read the signal pins
    let mut pins = Vec::new();
    for pin in group.all("pin") {
        let read = signal_pin(library, pin, &pg_pins, scales).with_context(|| format!("in {}", group.place()))?;
        pins.extend(read);
    }

    // keep the storage group as read
    let storages: Vec<&Group> =
        group.groups.iter().filter(|child| child.kind == "ff" || child.kind == "latch").collect();
    let ff = match storages.as_slice() {
        [] => None,
        [storage] => Some(Storage {
            kind: storage.kind.clone(),
            names: storage.names.clone(),
            attributes: storage
                .attributes
                .iter()
                .map(|(key, value)| match value {
                    Value::Simple(text) => Ok((key.clone(), text.clone())),
                    Value::Complex(_) => Err(anyhow!("{} holds the complex attribute {key}", storage.place())),
                })
                .collect::<Result<_>>()?,
        }),
        _ => bail!("{} holds {} ff and latch groups, and only one is read", group.place(), storages.len()),
    };

    Ok(Cell {
        name: name.to_string(),
        area: positive(group, "area")?,
        footprint: group.simple("cell_footprint").map(str::to_string),
        driver_waveform_rise: group.simple("driver_waveform_rise").map(str::to_string),
        driver_waveform_fall: group.simple("driver_waveform_fall").map(str::to_string),
        pg_pins,
        pins,
        ff,
    })
}

// the shipped delay and transition tables of one cell, in seconds over seconds and farads
pub fn kit_tables(library: &Group, header: &Header, name: &str) -> Result<Vec<KitTable>> {
    let group = find_cell(library, name)?;
    let (time, capacitance) = (time_scale(header)?, cap_scale(header)?);
    let mut tables = Vec::new();
    for pin in group.all("pin") {
        for timing in pin.all("timing") {
            let place = || format!("in {} in {}", pin.place(), group.place());
            let related_pin = text(timing, "related_pin").with_context(place)?;
            let timing_type = timing.simple("timing_type").unwrap_or("combinational");
            for table in &timing.groups {
                let Some(form) = Form::from_liberty(&table.kind) else { continue };

                // a scalar table has no grid to compare, so it is left out once it is known to hold one value
                if is_scalar(table) {
                    scalar_value(table).with_context(place)?;
                    continue;
                }

                let (slews, loads) = delay_grid(library, table, (time, capacitance)).with_context(place)?;
                let rows = rows(table).with_context(place)?;
                let values = rows.into_iter().map(|row| row.into_iter().map(|value| value * time).collect()).collect();
                let read =
                    Table::new(slews, loads, values).with_context(|| format!("{} {}", table.place(), place()))?;
                for name in &pin.names {
                    tables.push(KitTable {
                        pin: name.clone(),
                        related_pin: related_pin.to_string(),
                        timing_type: timing_type.to_string(),
                        form,
                        table: read.clone(),
                    });
                }
            }
        }
    }
    Ok(tables)
}

fn find_cell<'a>(library: &'a Group, name: &str) -> Result<&'a Group> {
    library
        .all("cell")
        .find(|cell| cell.name() == Some(name))
        .ok_or_else(|| anyhow!("cell {name} is not in {}", library.place()))
}

// one pin group, which may name several pins
fn signal_pin(library: &Group, pin: &Group, pg_pins: &[PgPin], scales: (f64, f64)) -> Result<Vec<Pin>> {
    if pin.names.is_empty() {
        bail!("{} has no name", pin.place());
    }
    let direction = text(pin, "direction")?;
    if !["input", "output", "inout", "internal"].contains(&direction) {
        bail!("direction {direction} of {} is not input, output, inout or internal", pin.place());
    }
    let mut supplies = Vec::new();
    for key in ["related_power_pin", "related_ground_pin"] {
        let supply = text(pin, key)?;
        if !pg_pins.iter().any(|pg_pin| pg_pin.name == supply) {
            bail!("{key} {supply} of {} is not a pg_pin of the cell", pin.place());
        }
        supplies.push(supply.to_string());
    }

    let clock = match pin.simple("clock") {
        None | Some("false") => false,
        Some("true") => true,
        Some(other) => bail!("clock {other} of {} is neither true nor false", pin.place()),
    };

    // read the timing groups
    let mut timing = Vec::new();
    for arc in pin.all("timing") {
        let (slews, loads) = arc_grid(library, arc, scales).with_context(|| format!("in {}", pin.place()))?;
        timing.push(KitTiming {
            related_pin: text(arc, "related_pin").with_context(|| format!("in {}", pin.place()))?.to_string(),
            timing_type: arc.simple("timing_type").unwrap_or("combinational").to_string(),
            timing_sense: arc.simple("timing_sense").map(str::to_string),
            slews,
            loads,
        });
    }

    Ok(pin
        .names
        .iter()
        .map(|name| Pin {
            name: name.clone(),
            direction: direction.to_string(),
            function: pin.simple("function").map(str::to_string),
            three_state: pin.simple("three_state").map(str::to_string),
            power_down_function: pin.simple("power_down_function").map(str::to_string),
            clock,
            nextstate_type: pin.simple("nextstate_type").map(str::to_string),
            related_power_pin: supplies[0].clone(),
            related_ground_pin: supplies[1].clone(),
            timing: timing.clone(),
        })
        .collect())
}

// the grid of the cell_rise table, else of the first other delay or transition table
fn arc_grid(library: &Group, arc: &Group, scales: (f64, f64)) -> Result<(Vec<f64>, Vec<f64>)> {
    for form in Form::ALL {
        if let Some(table) = arc.all(form.liberty_name()).find(|table| !is_scalar(table)) {
            return delay_grid(library, table, scales);
        }
    }

    // constraint groups (setup, hold, pulse width) have no delay table, so their grid stays empty
    Ok((Vec::new(), Vec::new()))
}

// index_1 and index_2 of a delay table, from its template where the table gives none
fn delay_grid(library: &Group, table: &Group, (time, capacitance): (f64, f64)) -> Result<(Vec<f64>, Vec<f64>)> {
    let template_name = table.name().ok_or_else(|| anyhow!("{} names no template", table.place()))?;
    let template = library
        .all("lu_table_template")
        .find(|template| template.name() == Some(template_name))
        .ok_or_else(|| anyhow!("the template {template_name} of {} is not in the library", table.place()))?;
    let axes = (template.simple("variable_1"), template.simple("variable_2"));
    if axes != (Some(SLEW_AXIS), Some(LOAD_AXIS)) {
        bail!("{} has the axes {axes:?}, and only ({SLEW_AXIS}, {LOAD_AXIS}) is read", template.place());
    }

    let slews = axis(table, template, "index_1")?.into_iter().map(|slew| slew * time).collect();
    let loads = axis(table, template, "index_2")?.into_iter().map(|load| load * capacitance).collect();
    Ok((slews, loads))
}

// an index of the group, else of its template
fn axis(group: &Group, template: &Group, key: &str) -> Result<Vec<f64>> {
    match index(group, key)? {
        Some(index) => Ok(index),
        None => index(template, key)?.ok_or_else(|| anyhow!("{} and its template have no {key}", group.place())),
    }
}

fn is_scalar(table: &Group) -> bool {
    table.name() == Some("scalar")
}

fn scalar_value(table: &Group) -> Result<f64> {
    match rows(table)?.as_slice() {
        [row] if row.len() == 1 && table.get("index_1").is_none() => Ok(row[0]),
        _ => bail!("{} is not one value", table.place()),
    }
}

fn index(group: &Group, key: &str) -> Result<Option<Vec<f64>>> {
    match group.get(key) {
        None => Ok(None),
        Some(Value::Complex(items)) if items.len() == 1 => {
            numbers(&items[0]).map(Some).with_context(|| format!("{key} of {}", group.place()))
        }
        Some(value) => bail!("{key} {value:?} of {} is not one quoted list", group.place()),
    }
}

// one row of values for each quoted list
fn rows(group: &Group) -> Result<Vec<Vec<f64>>> {
    let items = group.complex("values").ok_or_else(|| anyhow!("attribute values is missing from {}", group.place()))?;
    items.iter().map(|item| numbers(item).with_context(|| format!("values of {}", group.place()))).collect()
}

fn driver_waveform(library: &Group) -> Result<DriverWaveform> {
    let groups: Vec<&Group> = library.all("normalized_driver_waveform").collect();
    let [group] = groups.as_slice() else {
        bail!("{} holds {} normalized_driver_waveform groups, and exactly one is read", library.place(), groups.len());
    };
    let template_name = group.name().ok_or_else(|| anyhow!("{} names no template", group.place()))?;
    let template = library
        .all("lu_table_template")
        .find(|template| template.name() == Some(template_name))
        .ok_or_else(|| anyhow!("the template {template_name} of {} is not in the library", group.place()))?;

    let index_1 = axis(group, template, "index_1")?;
    let index_2 = axis(group, template, "index_2")?;
    let values = rows(group)?;
    if values.len() != index_1.len() || values.iter().any(|row| row.len() != index_2.len()) {
        bail!("the values of {} do not fill its {} by {} index", group.place(), index_1.len(), index_2.len());
    }

    Ok(DriverWaveform {
        template: template_name.to_string(),
        variable_1: text(template, "variable_1")?.to_string(),
        variable_2: text(template, "variable_2")?.to_string(),
        name: text(group, "driver_waveform_name")?.to_string(),
        index_1,
        index_2,
        values,
    })
}

fn text<'a>(group: &'a Group, key: &str) -> Result<&'a str> {
    match group.get(key) {
        Some(Value::Simple(text)) => Ok(text),
        Some(Value::Complex(_)) => bail!("{key} in {} is a complex attribute, not a simple one", group.place()),
        None => bail!("attribute {key} is missing from {}", group.place()),
    }
}

fn number_text(text: &str) -> Option<f64> {
    text.trim().parse::<f64>().ok().filter(|number| number.is_finite())
}

fn number(group: &Group, key: &str) -> Result<f64> {
    let text = text(group, key)?;
    number_text(text).ok_or_else(|| anyhow!("{key} : {text} in {} is not a number", group.place()))
}

fn positive(group: &Group, key: &str) -> Result<f64> {
    let value = number(group, key)?;
    if value <= 0.0 {
        bail!("{key} : {value} in {} is not positive", group.place());
    }
    Ok(value)
}

fn percent(group: &Group, key: &str) -> Result<f64> {
    let value = number(group, key)?;
    if !(value > 0.0 && value < 100.0) {
        bail!("{key} : {value} in {} is not a percentage between 0 and 100", group.place());
    }
    Ok(value)
}

fn unit(group: &Group, key: &str, known: &[&str]) -> Result<String> {
    let unit = text(group, key)?;
    if !known.contains(&unit) {
        bail!("{key} : \"{unit}\" in {} is not one of {}", group.place(), known.join(", "));
    }
    Ok(unit.to_string())
}

#[cfg(test)]
mod tests {
    use std::sync::OnceLock;

    use super::*;
    use crate::liberty::parse::parse;

    const SMALL: &str = include_str!("../../tests/cases/liberty/small.lib");

    // the small library with one piece of text replaced
    fn edited(old: &str, new: &str) -> Group {
        assert!(SMALL.contains(old), "the small library holds no `{old}`");
        parse(&SMALL.replacen(old, new, 1)).unwrap()
    }

    fn error_text<T: std::fmt::Debug>(result: Result<T>) -> String {
        format!("{:#}", result.unwrap_err())
    }

    fn shipped() -> &'static Group {
        static LIBRARY: OnceLock<Group> = OnceLock::new();
        LIBRARY.get_or_init(|| {
            let root = std::env::var("PDK_ROOT").expect("PDK_ROOT is not set");
            let path = std::path::Path::new(&root)
                .join("sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib");
            crate::liberty::parse::parse_file(&path).unwrap()
        })
    }

    fn close(value: f64, expected: f64) -> bool {
        (value - expected).abs() <= 1e-12 * expected.abs()
    }

    #[test]
    fn the_small_header() {
        let library = parse(SMALL).unwrap();
        let header = header(&library).unwrap();
        assert_eq!((header.name.as_str(), header.technology.as_str()), ("small", "cmos"));
        assert_eq!(header.capacitive_load_unit, (10.0, "ff".to_string()));
        assert_eq!(header.thresholds.slew_upper_rise, 80.0);
        assert_eq!(header.default_max_transition, 15.0);
        assert_eq!(header.voltage_map, [("VGND".to_string(), 0.0), ("VPWR".to_string(), 1.8)]);
        assert_eq!(header.driver_waveform.variable_2, "normalized_voltage");
        assert_eq!(header.driver_waveform.values[1], [0.0, 18.75]);
        assert!(close(time_scale(&header).unwrap(), 1e-10));
        assert!(close(cap_scale(&header).unwrap(), 1e-14));
    }

    #[test]
    fn a_missing_time_unit_fails() {
        let library = edited("    time_unit : \"100ps\";\n", "");
        let error = error_text(header(&library));
        assert!(error.contains("time_unit") && error.contains("missing"), "{error}");
    }

    #[test]
    fn garbled_header_values_fail() {
        let cases = [
            ("time_unit : \"100ps\"", "time_unit : \"1 parsec\"", "time_unit"),
            ("input_threshold_pct_rise : 50.0", "input_threshold_pct_rise : fifty", "input_threshold_pct_rise"),
            (
                "slew_upper_threshold_pct_fall : 80.0",
                "slew_upper_threshold_pct_fall : 180.0",
                "slew_upper_threshold_pct_fall",
            ),
            ("capacitive_load_unit(10, \"ff\")", "capacitive_load_unit(10, \"nf\")", "capacitive_load_unit"),
            ("capacitive_load_unit(10, \"ff\")", "capacitive_load_unit(ten, \"ff\")", "capacitive_load_unit"),
            ("voltage_unit : \"1V\"", "voltage_unit : \"1kV\"", "voltage_unit"),
            ("nom_voltage : 1.8", "nom_voltage : 1.8V", "nom_voltage"),
            ("voltage_map(\"VPWR\", 1.8)", "voltage_map(\"VPWR\", high)", "voltage_map"),
            ("driver_waveform_name : \"ramp\";", "", "driver_waveform_name"),
            ("\"0.0, 18.75\"", "\"0.0\"", "normalized_driver_waveform"),
        ];
        for (old, new, named) in cases {
            let error = error_text(header(&edited(old, new)));
            assert!(error.contains(named), "{new}: {error}");
        }
    }

    #[test]
    fn the_small_cell_structure() {
        let library = parse(SMALL).unwrap();
        let header = header(&library).unwrap();
        assert_eq!(cell_names(&library), ["small_nand2", "small_dff"]);
        let nand = cell(&library, &header, "small_nand2").unwrap();
        assert_eq!((nand.area, nand.footprint.as_deref()), (3.75, Some("nand2")));
        assert_eq!(nand.pins.iter().map(|pin| pin.name.as_str()).collect::<Vec<_>>(), ["A", "B", "Y"]);
        let output = &nand.pins[2];
        assert_eq!((output.direction.as_str(), output.function.as_deref()), ("output", Some("!(A&B)")));
        assert_eq!(output.timing.len(), 2);

        // the cell_rise grid, in seconds and farads
        let first = &output.timing[0];
        assert_eq!((first.related_pin.as_str(), first.timing_type.as_str()), ("A", "combinational"));
        assert_eq!(first.timing_sense.as_deref(), Some("negative_unate"));
        assert!(close(first.slews[2], 1.6e-10) && close(first.loads[1], 5e-15), "{first:?}");

        // the grid from the template, as only cell_fall and a scalar table are given
        let second = &output.timing[1];
        assert!(close(second.slews[1], 2e-10) && close(second.loads[0], 1e-14), "{second:?}");

        let flop = cell(&library, &header, "small_dff").unwrap();
        let storage = flop.ff.unwrap();
        assert_eq!(
            (storage.kind.as_str(), storage.names.as_slice()),
            ("ff", ["IQ".to_string(), "IQ_N".to_string()].as_slice())
        );
        assert_eq!(storage.attributes[1], ("next_state".to_string(), "D".to_string()));
        let setup = &flop.pins[1].timing[0];
        assert_eq!(setup.timing_type, "setup_rising");
        assert!(setup.slews.is_empty() && setup.loads.is_empty());
        let clock_to_q = &flop.pins[2].timing[0];
        assert!(close(clock_to_q.slews[0], 2e-11), "{clock_to_q:?}");
    }

    #[test]
    fn an_unknown_cell_fails() {
        let library = parse(SMALL).unwrap();
        let header = header(&library).unwrap();
        assert!(error_text(cell(&library, &header, "nokit_inv")).contains("nokit_inv"));
        assert!(error_text(kit_tables(&library, &header, "nokit_inv")).contains("nokit_inv"));
    }

    #[test]
    fn a_second_storage_group_or_a_bus_fails() {
        let ff = "next_state : \"D\";\n        }";
        let library =
            edited(ff, &format!("{ff}\n        latch (\"IQ\",\"IQ_N\") {{\n            enable : \"CLK\";\n        }}"));
        let header = header(&library).unwrap();
        assert!(error_text(cell(&library, &header, "small_dff")).contains("latch"));
        let library = edited("        area : 3.75;", "        area : 3.75;\n        bus (D) { }");
        assert!(error_text(cell(&library, &header, "small_nand2")).contains("bus"));
    }

    #[test]
    fn a_pin_without_direction_fails() {
        let library = edited(
            "            direction : \"output\";\n            function : \"!(A&B)\";",
            "            function : \"!(A&B)\";",
        );
        let header = header(&library).unwrap();
        let error = error_text(cell(&library, &header, "small_nand2"));
        assert!(error.contains("direction") && error.contains("pin (Y)"), "{error}");
    }

    #[test]
    fn a_pin_without_supply_fails() {
        for key in ["related_power_pin : \"VPWR\";", "related_ground_pin : \"VGND\";"] {
            let library = edited(key, "");
            let header = header(&library).unwrap();
            let error = error_text(cell(&library, &header, "small_nand2"));
            assert!(error.contains(&key[..key.find(' ').unwrap()]) && error.contains("pin (A)"), "{error}");
        }
        let library = edited("related_power_pin : \"VPWR\";", "related_power_pin : \"VDD\";");
        let header = header(&library).unwrap();
        assert!(error_text(cell(&library, &header, "small_nand2")).contains("VDD"));
    }

    #[test]
    fn a_garbled_index_fails() {
        // garble the cell_rise index, which is the one cell() reads
        let rise = "cell_rise (\"del_1_3_2\") {\n                    index_1(\"0.1, 0.4, 1.6\");";
        let library = edited(rise, &rise.replace("0.1, 0.4, 1.6", "0.01, x"));
        let header = header(&library).unwrap();
        let error = error_text(cell(&library, &header, "small_nand2"));
        assert!(error.contains("index_1") && error.contains("`x`"), "{error}");
        assert!(kit_tables(&library, &header, "small_nand2").is_err());
    }

    #[test]
    fn a_table_with_other_axes_fails() {
        let library = edited(
            "variable_1 : \"input_net_transition\";\n        variable_2 : \"total_output_net_capacitance\";",
            "variable_1 : \"total_output_net_capacitance\";\n        variable_2 : \"input_net_transition\";",
        );
        let header = header(&library).unwrap();
        assert!(error_text(cell(&library, &header, "small_nand2")).contains("axes"));
        assert!(error_text(kit_tables(&library, &header, "small_nand2")).contains("axes"));
    }

    #[test]
    fn the_small_kit_tables() {
        let library = parse(SMALL).unwrap();
        let header = header(&library).unwrap();
        let tables = kit_tables(&library, &header, "small_nand2").unwrap();
        let forms: Vec<_> = tables.iter().map(|table| (table.related_pin.as_str(), table.form)).collect();
        assert_eq!(
            forms,
            [
                ("A", Form::CellFall),
                ("A", Form::CellRise),
                ("A", Form::FallTransition),
                ("A", Form::RiseTransition),
                ("B", Form::CellFall)
            ]
        );
        let rise = &tables[1].table;
        assert!(close(rise.values[2][1], 1.16e-10) && close(rise.slews[1], 4e-11) && close(rise.loads[1], 5e-15));
        assert!(close(tables[3].table.values[0][0], 1.2e-11));
    }

    #[test]
    fn a_values_count_mismatch_fails() {
        let library = edited("\"0.43, 0.84\"", "\"0.43, 0.84, 0.99\"");
        let header = header(&library).unwrap();
        let error = error_text(kit_tables(&library, &header, "small_nand2"));
        assert!(error.contains("cell_rise") && error.contains("3 by 2"), "{error}");
        let library = edited("values(\"0.31, 0.72\", ", "values(");
        assert!(kit_tables(&library, &header, "small_nand2").is_err());
        let library = edited("values(\"0.0\");", "values(\"0.0, 1.0\");");
        assert!(error_text(kit_tables(&library, &header, "small_nand2")).contains("scalar"));
    }

    #[test]
    fn the_shipped_header() {
        let header = header(shipped()).unwrap();
        assert_eq!(header.time_unit, "1ns");
        assert_eq!(header.capacitive_load_unit, (1.0, "pf".to_string()));
        assert_eq!(header.voltage_map.len(), 8);
        assert_eq!(header.driver_waveform.index_1.len(), 8);
        assert_eq!(header.driver_waveform.variable_1, "input_net_transition");
    }

    #[test]
    fn the_shipped_a2bb2oi_1() {
        let library = shipped();
        let header = header(library).unwrap();
        let cell = cell(library, &header, "sky130_fd_sc_hd__a2bb2oi_1").unwrap();
        assert!(close(cell.area, 8.7584));
        assert_eq!(
            cell.pg_pins.iter().map(|pin| pin.name.as_str()).collect::<Vec<_>>(),
            ["VGND", "VNB", "VPB", "VPWR"]
        );
        assert_eq!(
            cell.pins.iter().map(|pin| pin.name.as_str()).collect::<Vec<_>>(),
            ["A1_N", "A2_N", "B1", "B2", "Y"]
        );
        let output = &cell.pins[4];
        assert_eq!(output.function.as_deref(), Some("(A1_N&!B1) | (A1_N&!B2) | (A2_N&!B1) | (A2_N&!B2)"));
        assert_eq!(output.timing.len(), 4);
        assert!(close(output.timing[0].slews[0], 1e-11), "{:?}", output.timing[0].slews);
        assert!(close(output.timing[0].loads[0], 5e-16), "{:?}", output.timing[0].loads);

        let tables = kit_tables(library, &header, "sky130_fd_sc_hd__a2bb2oi_1").unwrap();
        assert_eq!(tables.len(), 16);
        let fall = tables.iter().find(|table| table.related_pin == "A1_N" && table.form == Form::CellFall).unwrap();
        assert!(close(fall.table.values[0][0], 1.111415e-10), "{}", fall.table.values[0][0]);
    }

    #[test]
    fn the_shipped_study_cells() {
        let library = shipped();
        let header = header(library).unwrap();
        let names = ["ebufn_2", "sdfrtp_4", "clkinv_8", "mux4_1", "fa_2", "nand2_1", "buf_1"];
        for name in names {
            let full = format!("sky130_fd_sc_hd__{name}");
            let cell = cell(library, &header, &full).unwrap();
            assert!(!kit_tables(library, &header, &full).unwrap().is_empty(), "{name}");
            assert_eq!(cell.pg_pins.len(), 4, "{name}");
        }
        let buffer = cell(library, &header, "sky130_fd_sc_hd__ebufn_2").unwrap();
        let output = buffer.pins.iter().find(|pin| pin.name == "Z").unwrap();
        assert_eq!(output.three_state.as_deref(), Some("(TE_B)"));
        let types: Vec<_> = output.timing.iter().map(|arc| arc.timing_type.as_str()).collect();
        assert_eq!(types, ["combinational", "three_state_enable", "three_state_disable"]);
        let flop = cell(library, &header, "sky130_fd_sc_hd__sdfrtp_4").unwrap();
        assert_eq!(flop.ff.unwrap().attributes[2], ("next_state".to_string(), "(D&!SCE) | (SCD&SCE)".to_string()));
    }

    #[test]
    fn every_shipped_cell_reads() {
        let library = shipped();
        let header = header(library).unwrap();
        let mut functions = 0;
        for name in cell_names(library) {
            let cell = cell(library, &header, &name).unwrap();
            kit_tables(library, &header, &name).unwrap();
            for text in cell.pins.iter().filter_map(|pin| pin.function.as_ref()) {
                crate::liberty::function::parse(text).unwrap();
                functions += 1;
            }
        }
        assert!(functions > 400, "{functions}");
    }
}
