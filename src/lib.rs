pub mod audit;
pub mod cells;
pub mod characterize;
pub mod liberty;
pub mod map;
pub mod measure;
pub mod pending;
pub mod spice;
