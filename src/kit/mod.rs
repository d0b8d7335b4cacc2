// The kit's own netlists and models against its tables

pub mod gap;
