// valley-temp

pub mod admission;
pub mod characterise;
pub mod files;
pub mod kit;
pub mod liberty;
pub mod limits;
pub mod methods;
pub mod paths;
pub mod pending;
pub mod plot;
pub mod profile;
pub mod spice;
pub mod study;
pub mod table;
