// Characterisation: extraction, plan, benches, simulation and tables

pub mod access;
pub mod bench;
pub mod capacitance;
pub mod convergence;
pub mod cost;
pub mod devices;
pub mod disable_study;
pub mod extract;
pub mod grid;
pub mod kit_median;
pub mod library;
pub mod plan;
pub mod planned;
pub mod rail;
pub mod simulate;
pub mod tables;
