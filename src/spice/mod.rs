pub mod bench;
pub mod cache;
pub mod job;
pub mod netlist;
pub mod ngspice;
pub mod pool;
pub mod sim;
pub mod worker;
