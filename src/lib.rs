// valley-temp

pub mod access;
pub mod bench;
pub mod capacitance;
pub mod convergence;
pub mod extract;
pub mod files;
pub mod grid;
pub mod judge;
pub mod kitgap;
pub mod liberty;
pub mod library;
pub mod limits;
pub mod methods;
pub mod paths;
pub mod pending;
pub mod plan;
pub mod planned;
pub mod profile;
pub mod simulate;
pub mod spice;
pub mod study;
pub mod table;
pub mod tables;
