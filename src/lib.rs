pub mod audit;
pub mod cells;
pub mod characterize;
pub mod liberty;
pub mod measure;
pub mod pending;
pub mod spice;
