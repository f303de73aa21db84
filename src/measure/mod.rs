pub mod crossing;
pub mod pass;
pub mod pulse;
pub mod search;

pub use crossing::{crossings, delay, first_after, last_before, slew, window};
pub use pass::{full_pulse, reaches, slowest, stands, within_pushout};
pub use pulse::{check_increasing, concat, pwl_string, ramp};
pub use search::{bisect, SearchResult, SearchSpec};
