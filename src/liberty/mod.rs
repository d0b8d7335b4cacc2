// Liberty reading and writing

pub mod function;
pub mod parse;
pub mod read;
pub mod write;

use serde::{Deserialize, Serialize};

// syntax tree
#[derive(Clone, Debug, PartialEq)]
pub enum Value {
    Simple(String),
    Complex(Vec<String>),
}

#[derive(Clone, Debug, Default, PartialEq)]
pub struct Group {
    pub kind: String,
    pub names: Vec<String>,
    pub attributes: Vec<(String, Value)>,
    pub groups: Vec<Group>,
    pub line: usize,
}

// library header, in the shipped library's own units
#[derive(Clone, Debug, Default, PartialEq, Serialize, Deserialize)]
pub struct Header {
    pub name: String,
    pub technology: String,
    pub delay_model: String,
    pub time_unit: String,
    pub voltage_unit: String,
    pub current_unit: String,
    pub pulling_resistance_unit: String,
    pub leakage_power_unit: String,
    pub capacitive_load_unit: (f64, String),
    pub thresholds: Thresholds,
    pub slew_derate_from_library: f64,
    pub nom_process: f64,
    pub nom_temperature: f64,
    pub nom_voltage: f64,
    pub default_max_transition: f64,
    pub driver_waveform: DriverWaveform,
    pub voltage_map: Vec<(String, f64)>,
}

// percentages of the swing
#[derive(Clone, Debug, Default, PartialEq, Serialize, Deserialize)]
pub struct Thresholds {
    pub input_rise: f64,
    pub input_fall: f64,
    pub output_rise: f64,
    pub output_fall: f64,
    pub slew_lower_rise: f64,
    pub slew_lower_fall: f64,
    pub slew_upper_rise: f64,
    pub slew_upper_fall: f64,
}

#[derive(Clone, Debug, Default, PartialEq, Serialize, Deserialize)]
pub struct DriverWaveform {
    pub template: String,
    pub variable_1: String,
    pub variable_2: String,
    pub name: String,
    pub index_1: Vec<f64>,
    pub index_2: Vec<f64>,
    pub values: Vec<Vec<f64>>,
}

// cell structure; index values are in seconds and farads
#[derive(Clone, Debug, Default, PartialEq, Serialize, Deserialize)]
pub struct Cell {
    pub name: String,
    pub area: f64,
    pub footprint: Option<String>,
    pub driver_waveform_rise: Option<String>,
    pub driver_waveform_fall: Option<String>,
    pub pg_pins: Vec<PgPin>,
    pub pins: Vec<Pin>,
    pub ff: Option<Storage>,
}

#[derive(Clone, Debug, Default, PartialEq, Serialize, Deserialize)]
pub struct PgPin {
    pub name: String,
    pub pg_type: String,
    pub voltage_name: String,
    pub related_bias_pin: Option<String>,
    pub physical_connection: Option<String>,
}

#[derive(Clone, Debug, Default, PartialEq, Serialize, Deserialize)]
pub struct Pin {
    pub name: String,
    pub direction: String,
    pub function: Option<String>,
    pub three_state: Option<String>,
    pub power_down_function: Option<String>,
    // a clock pin of a storage group, and the role of an input in its next_state
    #[serde(default)]
    pub clock: bool,
    #[serde(default)]
    pub nextstate_type: Option<String>,
    pub related_power_pin: String,
    pub related_ground_pin: String,
    pub timing: Vec<KitTiming>,
}

#[derive(Clone, Debug, Default, PartialEq, Serialize, Deserialize)]
pub struct KitTiming {
    pub related_pin: String,
    pub timing_type: String,
    pub timing_sense: Option<String>,
    pub slews: Vec<f64>,
    pub loads: Vec<f64>,
}

// a storage group (ff, latch), kept as read
#[derive(Clone, Debug, Default, PartialEq, Serialize, Deserialize)]
pub struct Storage {
    pub kind: String,
    pub names: Vec<String>,
    pub attributes: Vec<(String, String)>,
}

// one shipped table, for the kit median only
#[derive(Clone, Debug, PartialEq)]
pub struct KitTable {
    pub pin: String,
    pub related_pin: String,
    pub timing_type: String,
    pub form: crate::table::Form,
    pub table: crate::table::Table,
}
