use super::ast::{Group, Value};
use super::table::Table;
use anyhow::{anyhow, bail, Context, Result};

// SI size of one library unit of each quantity.
#[derive(Clone, Debug, PartialEq)]
pub struct Units {
    pub time: f64,          // seconds: "1ns" -> 1e-9
    pub capacitance: f64,   // farads: capacitive_load_unit(1, pf) -> 1e-12
    pub voltage: f64,       // volts
    pub current: f64,       // amperes
    pub leakage_power: f64, // watts: "1nW" -> 1e-9
    pub resistance: f64,    // ohms: pulling_resistance_unit "1kohm" -> 1e3
}

// Fractions of the supply, 0..1; the file gives percent.
#[derive(Clone, Debug, PartialEq)]
pub struct Thresholds {
    pub input_rise: f64,
    pub input_fall: f64,
    pub output_rise: f64,
    pub output_fall: f64,
    pub slew_lower_rise: f64,
    pub slew_upper_rise: f64,
    pub slew_lower_fall: f64,
    pub slew_upper_fall: f64,
}

#[derive(Clone, Debug, PartialEq)]
pub struct OperatingConditions {
    pub name: String,
    pub process: f64,
    pub voltage: f64,     // volts in library units
    pub temperature: f64, // degrees Celsius
}

#[derive(Clone, Debug, PartialEq)]
pub struct DriverWaveform {
    pub name: Option<String>, // driver_waveform_name; None is the library default
    pub transitions: Vec<f64>, // index_1, library time units
    pub voltages: Vec<f64>,   // index_2, normalised 0..1
    pub times: Vec<Vec<f64>>, // values[transition][voltage], library time units
}

#[derive(Clone, Debug, PartialEq)]
pub struct Header {
    pub name: String,
    pub units: Units,
    pub thresholds: Thresholds,
    pub slew_derate: f64,
    pub nom_voltage: f64,
    pub nom_temperature: f64,
    pub nom_process: f64,
    pub operating_conditions: Vec<OperatingConditions>,
    pub default_operating_conditions: Option<String>,
    pub driver_waveform: Option<DriverWaveform>, // the first normalized_driver_waveform
    pub voltage_maps: Vec<(String, f64)>,
}

impl Header {
    // Units and thresholds decide every measurement, so a missing one is an error, not a guess.
    pub fn from_library(lib: &Group) -> Result<Header> {
        if lib.kind != "library" {
            bail!(
                "{} on line {} is not a library group",
                lib.title(),
                lib.line
            );
        }
        let name = lib
            .name()
            .ok_or_else(|| anyhow!("library on line {} has no name", lib.line))?
            .to_string();
        let at = format!("library '{name}'");
        let text = |attr: &str| -> Result<String> {
            lib.simple(attr)
                .map(|v| v.as_str().to_string())
                .ok_or_else(|| anyhow!("{at}: attribute {attr} is missing"))
        };
        let unit = |attr: &str, base: &str| -> Result<f64> {
            parse_unit(&text(attr)?, base).with_context(|| format!("{at}: attribute {attr}"))
        };
        let number = |attr: &str| -> Result<f64> {
            lib.simple(attr)
                .ok_or_else(|| anyhow!("{at}: attribute {attr} is missing"))?
                .as_f64()
                .with_context(|| format!("{at}: attribute {attr}"))
        };
        let percent = |attr: &str| -> Result<f64> {
            let value = number(attr)?;
            if !(0.0..=100.0).contains(&value) {
                bail!("{at}: attribute {attr} is {value}, not a percentage");
            }
            Ok(value / 100.0)
        };
        let units = Units {
            time: unit("time_unit", "s")?,
            capacitance: capacitance_unit(lib)
                .with_context(|| format!("{at}: attribute capacitive_load_unit"))?,
            voltage: unit("voltage_unit", "V")?,
            current: unit("current_unit", "A")?,
            leakage_power: unit("leakage_power_unit", "W")?,
            resistance: unit("pulling_resistance_unit", "ohm")?,
        };
        let thresholds = Thresholds {
            input_rise: percent("input_threshold_pct_rise")?,
            input_fall: percent("input_threshold_pct_fall")?,
            output_rise: percent("output_threshold_pct_rise")?,
            output_fall: percent("output_threshold_pct_fall")?,
            slew_lower_rise: percent("slew_lower_threshold_pct_rise")?,
            slew_upper_rise: percent("slew_upper_threshold_pct_rise")?,
            slew_lower_fall: percent("slew_lower_threshold_pct_fall")?,
            slew_upper_fall: percent("slew_upper_threshold_pct_fall")?,
        };
        if thresholds.slew_upper_rise <= thresholds.slew_lower_rise
            || thresholds.slew_upper_fall <= thresholds.slew_lower_fall
        {
            bail!("{at}: a slew upper threshold is not above its lower threshold");
        }
        // The Liberty reference defaults slew_derate_from_library to 1.0.
        let slew_derate = if lib.simple("slew_derate_from_library").is_some() {
            number("slew_derate_from_library")?
        } else {
            1.0
        };
        let mut operating_conditions = Vec::new();
        for group in lib.groups("operating_conditions") {
            let oc_name = group.name().ok_or_else(|| {
                anyhow!(
                    "{at}: operating_conditions on line {} has no name",
                    group.line
                )
            })?;
            let field = |attr: &str| -> Result<f64> {
                group
                    .simple(attr)
                    .ok_or_else(|| anyhow!("{at}: operating_conditions {oc_name} (line {}): attribute {attr} is missing", group.line))?
                    .as_f64()
                    .with_context(|| format!("{at}: operating_conditions {oc_name} (line {}): attribute {attr}", group.line))
            };
            operating_conditions.push(OperatingConditions {
                name: oc_name.to_string(),
                process: field("process")?,
                voltage: field("voltage")?,
                temperature: field("temperature")?,
            });
        }
        let default_operating_conditions = lib
            .simple("default_operating_conditions")
            .map(|v| v.as_str().to_string());
        if let Some(default) = &default_operating_conditions {
            if !operating_conditions.iter().any(|oc| &oc.name == default) {
                bail!("{at}: default_operating_conditions names '{default}', which is not defined");
            }
        }
        let driver_waveform = match lib.groups("normalized_driver_waveform").next() {
            Some(group) => {
                let table = Table::from_group_with_templates(group, lib)
                    .with_context(|| format!("{at}: normalized_driver_waveform"))?;
                if !table.is_2d() {
                    bail!(
                        "{at}: normalized_driver_waveform on line {} is not a 2-D table",
                        group.line
                    );
                }
                Some(DriverWaveform {
                    name: group
                        .simple("driver_waveform_name")
                        .map(|v| v.as_str().to_string()),
                    transitions: table.index_1,
                    voltages: table.index_2,
                    times: table.values,
                })
            }
            None => None,
        };
        let mut voltage_maps = Vec::new();
        for args in lib.complexes("voltage_map") {
            let [rail, volts] = args else {
                bail!(
                    "{at}: voltage_map needs a name and a voltage, got {} values",
                    args.len()
                )
            };
            let volts = volts
                .as_f64()
                .with_context(|| format!("{at}: voltage_map {}", rail.as_str()))?;
            voltage_maps.push((rail.as_str().to_string(), volts));
        }
        Ok(Header {
            name,
            units,
            thresholds,
            slew_derate,
            nom_voltage: number("nom_voltage")?,
            nom_temperature: number("nom_temperature")?,
            nom_process: number("nom_process")?,
            operating_conditions,
            default_operating_conditions,
            driver_waveform,
            voltage_maps,
        })
    }

    // Full-swing ramp duration (s) whose measured slew, derated, is the table transition (s).
    pub fn ramp_time(&self, transition_s: f64, rising: bool) -> f64 {
        let (lower, upper) = if rising {
            (
                self.thresholds.slew_lower_rise,
                self.thresholds.slew_upper_rise,
            )
        } else {
            (
                self.thresholds.slew_lower_fall,
                self.thresholds.slew_upper_fall,
            )
        };
        transition_s * self.slew_derate / (upper - lower)
    }

    pub fn default_conditions(&self) -> Option<&OperatingConditions> {
        let name = self.default_operating_conditions.as_deref()?;
        self.operating_conditions.iter().find(|oc| oc.name == name)
    }
}

// "1ns", "100ps", "1kohm", "1mA": a number and an SI prefix before the base unit.
pub fn parse_unit(text: &str, base: &str) -> Result<f64> {
    let text = text.trim();
    let split = text
        .find(|c: char| !(c.is_ascii_digit() || c == '.'))
        .unwrap_or(text.len());
    let (count, unit) = text.split_at(split);
    let count: f64 = if count.is_empty() {
        1.0
    } else {
        count
            .parse()
            .map_err(|_| anyhow!("'{text}' does not start with a number"))?
    };
    let unit = unit.trim();
    if unit.len() < base.len() || !unit[unit.len() - base.len()..].eq_ignore_ascii_case(base) {
        bail!("'{text}' is not a unit of {base}");
    }
    let prefix = &unit[..unit.len() - base.len()];
    Ok(count
        * si_prefix(prefix).ok_or_else(|| anyhow!("'{text}' has an unknown prefix '{prefix}'"))?)
}

fn si_prefix(prefix: &str) -> Option<f64> {
    Some(match prefix {
        "" => 1.0,
        "a" => 1e-18,
        "f" => 1e-15,
        "p" => 1e-12,
        "n" => 1e-9,
        "u" => 1e-6,
        "m" => 1e-3,
        "k" | "K" => 1e3,
        "M" => 1e6,
        "G" => 1e9,
        _ => return None,
    })
}

// capacitive_load_unit (1, pf): a count and a prefixed farad, in either case.
fn capacitance_unit(lib: &Group) -> Result<f64> {
    let args = lib
        .complex("capacitive_load_unit")
        .ok_or_else(|| anyhow!("missing"))?;
    let [count, unit] = args else {
        bail!("needs a number and a unit, got {} values", args.len())
    };
    let count = count.as_f64()?;
    let unit = unit.as_str().trim();
    let lower = unit.to_ascii_lowercase();
    let prefix = lower
        .strip_suffix('f')
        .ok_or_else(|| anyhow!("'{unit}' is not a unit of farads"))?;
    Ok(count * si_prefix(prefix).ok_or_else(|| anyhow!("'{unit}' has an unknown prefix"))?)
}

pub fn cell<'a>(lib: &'a Group, name: &str) -> Option<&'a Group> {
    lib.group_named("cell", name)
}

// A pin of the cell, also when it sits inside a bus or bundle group.
pub fn pin<'a>(cell: &'a Group, name: &str) -> Option<&'a Group> {
    cell.group_named("pin", name).or_else(|| {
        cell.groups("bus")
            .chain(cell.groups("bundle"))
            .find_map(|group| group.group_named("pin", name))
    })
}

// variable_1, variable_2 of a table template, telling which quantity each axis is.
pub fn template_variables(lib: &Group, template: &str) -> Option<Vec<String>> {
    let group = lib
        .group_named("lu_table_template", template)
        .or_else(|| lib.group_named("power_lut_template", template))?;
    Some(variables_of(group))
}

// variable_1, variable_2 of one template group.
pub fn variables_of(template: &Group) -> Vec<String> {
    ["variable_1", "variable_2", "variable_3"]
        .iter()
        .filter_map(|v| template.simple(v))
        .map(|v| v.as_str().to_string())
        .collect()
}

#[derive(Clone, Copy, Debug)]
pub struct TimingView<'a> {
    pub group: &'a Group,
    pub related_pin: Option<&'a str>, // may list several pins separated by blanks
    pub timing_type: &'a str,         // "combinational" when absent, as the Liberty reference says
    pub timing_sense: Option<&'a str>,
    pub when: Option<&'a str>,
}

pub const TABLE_KINDS: [&str; 6] = [
    "cell_rise",
    "cell_fall",
    "rise_transition",
    "fall_transition",
    "rise_constraint",
    "fall_constraint",
];

impl<'a> TimingView<'a> {
    pub fn new(group: &'a Group) -> TimingView<'a> {
        let text = |attr: &str| group.simple(attr).map(Value::as_str);
        TimingView {
            group,
            related_pin: text("related_pin"),
            timing_type: text("timing_type").unwrap_or("combinational"),
            timing_sense: text("timing_sense"),
            when: text("when"),
        }
    }

    pub fn related_pins(&self) -> impl Iterator<Item = &'a str> {
        self.related_pin.unwrap_or("").split_whitespace()
    }

    pub fn is_related_to(&self, pin: &str) -> bool {
        self.related_pins().any(|p| p == pin)
    }

    // cell_rise, cell_fall, rise_transition, fall_transition, rise_constraint, fall_constraint, ...
    pub fn table_group(&self, kind: &str) -> Option<&'a Group> {
        self.group.groups(kind).next()
    }

    pub fn tables(&self) -> impl Iterator<Item = (&'static str, &'a Group)> + '_ {
        TABLE_KINDS
            .iter()
            .filter_map(move |&kind| self.table_group(kind).map(|g| (kind, g)))
    }

    // The table of that kind with indices filled from the library's templates; None if absent.
    pub fn table(&self, kind: &str, lib: &Group) -> Result<Option<Table>> {
        self.table_group(kind)
            .map(|g| Table::from_group_with_templates(g, lib))
            .transpose()
    }
}

pub fn timing_groups(pin: &Group) -> impl Iterator<Item = TimingView<'_>> {
    pin.groups("timing").map(TimingView::new)
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::liberty::parser::parse;

    fn kit() -> &'static Group {
        &crate::liberty::kit::library().0
    }

    fn close(actual: f64, expected: f64) {
        assert!(
            (actual - expected).abs() <= 1e-9 * expected.abs().max(1e-30),
            "got {actual}, expected {expected}"
        );
    }

    #[test]
    fn kit_header_fields_with_units() {
        let h = Header::from_library(kit()).unwrap();
        assert_eq!(h.name, "sky130_fd_sc_hd__tt_025C_1v80");
        close(h.units.time, 1e-9);
        close(h.units.capacitance, 1e-12);
        close(h.units.voltage, 1.0);
        close(h.units.leakage_power, 1e-9);
        close(h.units.current, 1e-3);
        close(h.units.resistance, 1e3);
        let t = &h.thresholds;
        for v in [t.input_rise, t.input_fall, t.output_rise, t.output_fall] {
            close(v, 0.5);
        }
        for v in [t.slew_lower_rise, t.slew_lower_fall] {
            close(v, 0.2);
        }
        for v in [t.slew_upper_rise, t.slew_upper_fall] {
            close(v, 0.8);
        }
        close(h.slew_derate, 1.0);
        close(h.nom_voltage, 1.8);
        close(h.nom_temperature, 25.0);
        close(h.nom_process, 1.0);
        assert_eq!(
            h.default_operating_conditions.as_deref(),
            Some("tt_025C_1v80")
        );
        let oc = h.default_conditions().unwrap();
        assert_eq!(oc.name, "tt_025C_1v80");
        close(oc.voltage, 1.8);
        close(oc.temperature, 25.0);
        let dw = h.driver_waveform.as_ref().unwrap();
        assert_eq!(dw.name.as_deref(), Some("ramp"));
        assert_eq!(dw.transitions.len(), 8);
        assert_eq!(dw.voltages.len(), 3);
        assert_eq!(dw.times.len(), 8);
        assert!(h.voltage_maps.contains(&("VPWR".to_string(), 1.8)));
        assert!(h.voltage_maps.contains(&("VGND".to_string(), 0.0)));
        // 0.01 ns between 20 % and 80 %: the full ramp is 0.01 / 0.6 ns = 16.667 ps.
        let ramp = h.ramp_time(0.01e-9, true);
        assert!((ramp - 16.667e-12).abs() < 0.001e-12, "{ramp}");
        close(h.ramp_time(0.01e-9, false), 0.01e-9 / 0.6);
    }

    #[test]
    fn kit_gated_clock_arc() {
        let lib = kit();
        let dlclkp =
            cell(lib, "sky130_fd_sc_hd__dlclkp_1").expect("cell sky130_fd_sc_hd__dlclkp_1");
        let gclk = pin(dlclkp, "GCLK").expect("pin GCLK");
        let arc = timing_groups(gclk)
            .find(|t| t.is_related_to("CLK"))
            .expect("timing related to CLK");
        assert_eq!(arc.timing_type, "combinational");
        assert_eq!(arc.timing_sense, Some("positive_unate"));
        let rise = arc.table("cell_rise", lib).unwrap().expect("cell_rise");
        assert_eq!(rise.template, "del_1_7_7");
        assert_eq!(
            (rise.index_1.len(), rise.index_2.len(), rise.values.len()),
            (7, 7, 7)
        );
        assert!(rise.values.iter().all(|row| row.len() == 7));
        assert_eq!(rise.values[0][0], 0.0897527);
        assert_eq!(rise.lookup(rise.index_1[0], rise.index_2[0]), 0.0897527);
        assert_eq!(
            arc.tables().map(|(kind, _)| kind).collect::<Vec<_>>(),
            [
                "cell_rise",
                "cell_fall",
                "rise_transition",
                "fall_transition"
            ]
        );
        assert_eq!(
            template_variables(lib, "del_1_7_7").unwrap(),
            ["input_net_transition", "total_output_net_capacitance"]
        );
        let gate = pin(dlclkp, "GATE").unwrap();
        let setup = timing_groups(gate)
            .find(|t| t.timing_type == "setup_rising")
            .unwrap();
        assert_eq!(
            setup
                .table("rise_constraint", lib)
                .unwrap()
                .unwrap()
                .values
                .len(),
            3
        );
    }

    const SMALL: &str = "library (l) {\n\
        time_unit : \"10ps\" ; voltage_unit : \"1mV\" ; current_unit : \"1uA\" ;\n\
        leakage_power_unit : \"1pW\" ; pulling_resistance_unit : \"1ohm\" ;\n\
        capacitive_load_unit (1, ff) ;\n\
        input_threshold_pct_rise : 50 ; input_threshold_pct_fall : 50 ;\n\
        output_threshold_pct_rise : 50 ; output_threshold_pct_fall : 50 ;\n\
        slew_lower_threshold_pct_rise : 10 ; slew_upper_threshold_pct_rise : 90 ;\n\
        slew_lower_threshold_pct_fall : 30 ; slew_upper_threshold_pct_fall : 70 ;\n\
        nom_voltage : 1.2 ; nom_temperature : -40 ; nom_process : 1 ;\n\
        }\n";

    #[test]
    fn other_units_and_derate_default() {
        let h = Header::from_library(&parse(SMALL).unwrap()).unwrap();
        close(h.units.time, 10e-12);
        close(h.units.capacitance, 1e-15);
        close(h.units.voltage, 1e-3);
        close(h.units.current, 1e-6);
        close(h.units.leakage_power, 1e-12);
        close(h.units.resistance, 1.0);
        close(h.slew_derate, 1.0);
        close(h.ramp_time(8e-12, true), 10e-12);
        close(h.ramp_time(8e-12, false), 20e-12);
        assert!(h.driver_waveform.is_none() && h.operating_conditions.is_empty());
    }

    #[test]
    fn missing_unit_or_threshold_is_named() {
        let without_time = SMALL.replace("time_unit : \"10ps\" ;", "");
        let err = Header::from_library(&parse(&without_time).unwrap()).unwrap_err();
        assert!(format!("{err:#}").contains("time_unit"), "{err:#}");
        let without_threshold = SMALL.replace("slew_upper_threshold_pct_fall : 70 ;", "");
        let err = Header::from_library(&parse(&without_threshold).unwrap()).unwrap_err();
        assert!(
            format!("{err:#}").contains("slew_upper_threshold_pct_fall"),
            "{err:#}"
        );
        let bad_cap = SMALL.replace("(1, ff)", "(1, nokit)");
        let err = Header::from_library(&parse(&bad_cap).unwrap()).unwrap_err();
        assert!(
            format!("{err:#}").contains("capacitive_load_unit"),
            "{err:#}"
        );
    }

    #[test]
    fn unit_strings() {
        assert_eq!(parse_unit("1ns", "s").unwrap(), 1e-9);
        assert_eq!(parse_unit("100ps", "s").unwrap(), 100e-12);
        assert_eq!(parse_unit("1kohm", "ohm").unwrap(), 1e3);
        assert_eq!(parse_unit("1V", "V").unwrap(), 1.0);
        assert!(parse_unit("1nW", "s").is_err());
        assert!(parse_unit("1xs", "s").is_err());
    }
}
