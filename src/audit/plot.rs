use super::compare::{
    bin_edges, class_figures, histogram, span, trimmed, Bounds, Class, Entry, Histogram, Judgement,
};
use anyhow::{Context, Result};
use std::fmt::Write;

const WIDTH: f64 = 800.0;
const TITLE_HEIGHT: f64 = 40.0;
const PANEL_HEIGHT: f64 = 270.0;
const LEFT: f64 = 50.0;
const RIGHT: f64 = 20.0;
const BAR_TOP: f64 = 56.0; // below the panel top, leaves room for the titles and the tallest count
const BAR_HEIGHT: f64 = 150.0;

// ImageMagick's own renderer draws nothing for a generic or listed family, so one installed font
// is named.
const FONT: &str = "DejaVu Sans";

const KEY_CHARACTER: f64 = 6.4; // mean width of an 11 px DejaVu Sans character, with some to spare

const BAR: &str = "#4a78b0";
const OPTIMISTIC_BAR: &str = "#c0504d";
const OPTIMISTIC_SHADE: &str = "#f6dddc";
const BOUND_LINE: &str = "#333333";

pub struct Panel {
    pub title: String,
    pub unit: String,
    pub optimistic_for: String, // what an entry past the bound below Ogrin's is optimistic for
    pub bound: f64,             // in the class's unit, drawn at both signs
    pub bound_text: String,     // e.g. "3 ps" or "5%, or 2 ps under 40 ps"
    pub histogram: Option<Histogram>, // none where no entry of the class has a figure
    pub optimistic: Vec<usize>, // of each bin's count, the entries the verdict counts as optimistic
    pub optimistic_unbinned: usize, // optimistic entries without a figure
}

/// The bound of a class in its own unit. A delay or slew bound is relative down to the own value
/// where the absolute bound takes over.
fn class_bound(class: Class, bounds: &Bounds) -> (f64, String) {
    if class.is_constraint() {
        let bound = bounds.constraint / 1e-12;
        (bound, format!("{} ps", trimmed(bound, 3)))
    } else {
        let percent = bounds.delay.relative * 100.0;
        let text = if bounds.delay.absolute > 0.0 && bounds.delay.relative > 0.0 {
            format!(
                "{}%, or {} ps under {} ps",
                trimmed(percent, 3),
                trimmed(bounds.delay.absolute / 1e-12, 3),
                trimmed(bounds.delay.absolute / bounds.delay.relative / 1e-12, 3)
            )
        } else {
            format!("{}%", trimmed(percent, 3))
        };
        (percent, text)
    }
}

/// One panel per class present in `entries`, with bins that follow its figures and take in the
/// bound on both sides.
pub fn class_panels(entries: &[Entry], bounds: &Bounds) -> Result<Vec<Panel>> {
    let mut panels = Vec::new();
    for class in Class::ALL {
        let members: Vec<&Entry> = entries
            .iter()
            .filter(|entry| entry.class == class)
            .collect();
        if members.is_empty() {
            continue;
        }
        let (bound, bound_text) = class_bound(class, bounds);
        let figures = class_figures(entries, class);
        let histogram = if figures.is_empty() {
            None
        } else {
            let reach = [figures.as_slice(), &[-bound, bound]].concat();
            let bins = bin_edges(&reach)
                .and_then(|edges| histogram(&figures, &edges))
                .with_context(|| format!("histogram of class {}", class.name()))?;
            Some(bins)
        };
        let mut optimistic = vec![0; histogram.as_ref().map_or(0, |bins| bins.counts.len())];
        let mut optimistic_unbinned = 0;
        for entry in members
            .iter()
            .filter(|entry| entry.judgement(bounds) == Judgement::Optimistic)
        {
            match (entry.figure(), &histogram) {
                (Some(figure), Some(bins)) => {
                    let bin = bins.bin_of(figure).with_context(|| {
                        format!(
                            "histogram of class {}: {figure} lies outside the bins",
                            class.name()
                        )
                    })?;
                    optimistic[bin] += 1;
                }
                _ => optimistic_unbinned += 1,
            }
        }
        let count = members.len();
        let noun = if count == 1 { "entry" } else { "entries" };
        let mut title = format!("{}, {count} {noun}", class.name());
        if figures.len() < count {
            write!(title, ", {} without figure", count - figures.len())?;
        }
        if let Some((least, greatest)) = span(&figures) {
            write!(
                title,
                ", least {} and greatest {}",
                trimmed(least, 2),
                trimmed(greatest, 2)
            )?;
        }
        panels.push(Panel {
            title,
            unit: class.unit().to_string(),
            optimistic_for: class.optimistic_for().to_string(),
            bound,
            bound_text,
            histogram,
            optimistic,
            optimistic_unbinned,
        });
    }
    Ok(panels)
}

/// Plain SVG of stacked bar charts, one per panel, readable without scripts or web fonts.
pub fn histograms_svg(title: &str, panels: &[Panel]) -> String {
    let height = TITLE_HEIGHT + PANEL_HEIGHT * panels.len().max(1) as f64;
    let mut svg = String::new();
    let _ = writeln!(
        svg,
        r#"<svg xmlns="http://www.w3.org/2000/svg" width="{WIDTH}" height="{height}" viewBox="0 0 {WIDTH} {height}" font-family="{FONT}">"#
    );
    let _ = writeln!(
        svg,
        r#"<rect width="{WIDTH}" height="{height}" fill="white"/>"#
    );
    let _ = writeln!(
        svg,
        r#"<text x="{}" y="26" font-size="16" text-anchor="middle">{}</text>"#,
        WIDTH / 2.0,
        escape(title)
    );
    for (position, panel) in panels.iter().enumerate() {
        draw_panel(
            &mut svg,
            panel,
            TITLE_HEIGHT + PANEL_HEIGHT * position as f64,
        );
    }
    svg.push_str("</svg>\n");
    svg
}

fn draw_panel(svg: &mut String, panel: &Panel, top: f64) {
    let width = WIDTH - LEFT - RIGHT;
    let base = top + BAR_TOP + BAR_HEIGHT;

    // Titles and axes
    let _ = writeln!(
        svg,
        r#"<text class="panel-title" x="{LEFT}" y="{:.1}" font-size="13">{} ({})</text>"#,
        top + 18.0,
        escape(&panel.title),
        escape(&panel.unit)
    );
    let _ = writeln!(
        svg,
        r#"<text class="axis-title" x="{:.1}" y="{:.1}" font-size="11">number of entries</text>"#,
        LEFT - 30.0,
        top + 36.0
    );
    let _ = writeln!(
        svg,
        r#"<text class="axis-title" x="{:.1}" y="{:.1}" font-size="11" text-anchor="middle">error, shipped minus Ogrin's ({})</text>"#,
        LEFT + width / 2.0,
        base + 34.0,
        escape(&panel.unit)
    );
    let _ = writeln!(
        svg,
        r#"<line x1="{LEFT}" y1="{base:.1}" x2="{:.1}" y2="{base:.1}" stroke="black"/>"#,
        LEFT + width
    );
    let _ = writeln!(
        svg,
        r#"<line x1="{LEFT}" y1="{:.1}" x2="{LEFT}" y2="{base:.1}" stroke="black"/>"#,
        top + BAR_TOP
    );
    let Some(histogram) = &panel.histogram else {
        let _ = writeln!(
            svg,
            r#"<text x="{:.1}" y="{:.1}" font-size="12" text-anchor="middle">no figures</text>"#,
            LEFT + width / 2.0,
            base - BAR_HEIGHT / 2.0
        );
        return;
    };
    let counts = &histogram.counts;
    let bin_width = width / counts.len().max(1) as f64;
    let tallest = counts.iter().copied().max().unwrap_or(0);
    let (first, last) = (
        histogram.edges[0],
        histogram.edges[histogram.edges.len() - 1],
    );
    let at = |value: f64| LEFT + width * (value - first) / (last - first);

    // Past the bound below, shaded
    let low = at(-panel.bound).clamp(LEFT, LEFT + width);
    if low > LEFT {
        let _ = writeln!(
            svg,
            r#"<rect class="optimistic" x="{LEFT}" y="{:.1}" width="{:.1}" height="{BAR_HEIGHT}" fill="{OPTIMISTIC_SHADE}"/>"#,
            top + BAR_TOP,
            low - LEFT
        );
    }
    let red: usize = panel.optimistic.iter().sum();
    let mut key = format!(
        "red: {red} past the bound below Ogrin's, {}; dashed: bound {}",
        panel.optimistic_for, panel.bound_text
    );
    if panel.optimistic_unbinned > 0 {
        write!(key, "; {} more without figure", panel.optimistic_unbinned).ok();
    }
    let key_left = WIDTH - RIGHT - KEY_CHARACTER * key.len() as f64 - 14.0;
    let _ = writeln!(
        svg,
        r#"<rect x="{key_left:.1}" y="{:.1}" width="10" height="10" fill="{OPTIMISTIC_BAR}"/>"#,
        top + 27.0
    );
    let _ = writeln!(
        svg,
        r#"<text x="{:.1}" y="{:.1}" font-size="11">{}</text>"#,
        key_left + 14.0,
        top + 36.0,
        escape(&key)
    );

    // Count axis
    for (count, y) in [(0, base), (tallest, base - BAR_HEIGHT)] {
        let _ = writeln!(
            svg,
            r#"<text x="{:.1}" y="{:.1}" font-size="10" text-anchor="end">{count}</text>"#,
            LEFT - 5.0,
            y + 3.5
        );
    }

    // Bars and counts, the optimistic part of each in red at its foot
    for (bin, count) in counts.iter().enumerate() {
        if *count == 0 {
            continue;
        }
        let left = LEFT + bin_width * bin as f64;
        let bar = BAR_HEIGHT * *count as f64 / tallest as f64;
        let _ = writeln!(
            svg,
            r#"<rect class="bar" x="{:.1}" y="{:.1}" width="{:.1}" height="{bar:.1}" fill="{BAR}"/>"#,
            left + 1.0,
            base - bar,
            (bin_width - 2.0).max(1.0)
        );
        let optimistic = panel.optimistic.get(bin).copied().unwrap_or(0);
        if optimistic > 0 {
            let part = BAR_HEIGHT * optimistic as f64 / tallest as f64;
            let _ = writeln!(
                svg,
                r#"<rect class="optimistic-bar" data-count="{optimistic}" x="{:.1}" y="{:.1}" width="{:.1}" height="{part:.1}" fill="{OPTIMISTIC_BAR}"/>"#,
                left + 1.0,
                base - part,
                (bin_width - 2.0).max(1.0)
            );
        }
        let _ = writeln!(
            svg,
            r#"<text x="{:.1}" y="{:.1}" font-size="10" text-anchor="middle">{count}</text>"#,
            left + bin_width / 2.0,
            base - bar - 3.0
        );
    }

    // Zero and the bound, over the bars
    let zero = at(0.0);
    let _ = writeln!(
        svg,
        r#"<line class="zero" x1="{zero:.1}" y1="{:.1}" x2="{zero:.1}" y2="{base:.1}" stroke="gray"/>"#,
        top + BAR_TOP
    );
    // The labels lean away from each other, since a narrow bound puts them close together.
    for (sign, value, anchor) in [("-", -panel.bound, "end"), ("+", panel.bound, "start")] {
        let x = at(value);
        if !(LEFT..=LEFT + width).contains(&x) {
            continue;
        }
        let _ = writeln!(
            svg,
            r#"<line class="bound" x1="{x:.1}" y1="{:.1}" x2="{x:.1}" y2="{base:.1}" stroke="{BOUND_LINE}" stroke-width="1.5" stroke-dasharray="4 3"/>"#,
            top + BAR_TOP - 4.0
        );
        let _ = writeln!(
            svg,
            r#"<text x="{x:.1}" y="{:.1}" font-size="10" text-anchor="{anchor}" fill="{OPTIMISTIC_BAR}">{sign}{}</text>"#,
            top + BAR_TOP - 7.0,
            escape(&format!("{}{}", trimmed(panel.bound, 3), panel.unit))
        );
    }

    // Edge values sit under the bin boundaries. Text is kept upright because some image viewers
    // drop rotated text.
    for (position, edge) in histogram.edges.iter().enumerate() {
        let x = LEFT + bin_width * position as f64;
        let _ = writeln!(
            svg,
            r#"<line x1="{x:.1}" y1="{base:.1}" x2="{x:.1}" y2="{:.1}" stroke="black"/>"#,
            base + 4.0
        );
        let _ = writeln!(
            svg,
            r#"<text x="{x:.1}" y="{:.1}" font-size="10" text-anchor="middle">{}</text>"#,
            base + 15.0,
            trimmed(*edge, 3)
        );
    }
}

fn escape(text: &str) -> String {
    text.replace('&', "&amp;")
        .replace('<', "&lt;")
        .replace('>', "&gt;")
        .replace('"', "&quot;")
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::audit::compare::tests::{constraint, delay, pulse, tested};
    use crate::audit::verdict::Verdict;
    use crate::characterize::Method;

    const PS: f64 = 1e-12;
    const NS: f64 = 1e-9;

    fn bounds() -> Bounds {
        Bounds::of(&Method::default())
    }

    fn panel(title: &str, unit: &str, histogram: Option<Histogram>) -> Panel {
        let bins = histogram.as_ref().map_or(0, |bins| bins.counts.len());
        Panel {
            title: title.into(),
            unit: unit.into(),
            optimistic_for: "optimistic".into(),
            bound: 3.0,
            bound_text: "3 ps".into(),
            histogram,
            optimistic: vec![0; bins],
            optimistic_unbinned: 0,
        }
    }

    // Red parts of the bars and the entries they stand for, from data-count.
    fn red(svg: &str) -> (usize, usize) {
        let counts: Vec<usize> = svg
            .split(r#"class="optimistic-bar" data-count=""#)
            .skip(1)
            .map(|rest| rest[..rest.find('"').unwrap()].parse().unwrap())
            .collect();
        (counts.len(), counts.iter().sum())
    }

    #[test]
    fn one_title_per_panel_and_one_bar_per_filled_bin() {
        let edges = [-15.0, -10.0, -5.0, 0.0, 5.0, 10.0];
        let first = histogram(&[-12.0, -3.0, 0.0, 4.9, 5.0], &edges).unwrap(); // 4 filled bins
        let second = histogram(&[1.0, 2.0], &edges).unwrap(); // 1 filled bin
        let mut gate = panel("clock gate", "%", Some(first));
        gate.optimistic_for = "optimistic for setup".into();
        gate.bound = 5.0;
        gate.bound_text = "5%, or 2 ps under 40 ps".into();
        gate.optimistic[0] = 1; // the -12 entry
        let panels = [gate, panel("setup & hold", "ps", Some(second))];
        let svg = histograms_svg("tt_025C_1v80 <audit>", &panels);

        assert_eq!(svg.matches(r#"class="panel-title""#).count(), 2);
        assert_eq!(svg.matches(r#"class="bar""#).count(), 5);
        assert!(svg.contains(">clock gate (%)</text>"));
        assert!(svg.contains(">setup &amp; hold (ps)</text>"));
        assert!(svg.contains("tt_025C_1v80 &lt;audit&gt;"));
        assert!(svg.contains(">-15</text>") && svg.contains(">10</text>"));
        assert_eq!(svg.matches(">-5</text>").count(), 2);
        assert!(svg.starts_with("<svg ") && svg.ends_with("</svg>\n"));
        assert!(!svg.contains("<script"));

        // Axis titles, the bound at both signs, the key and a font that ImageMagick finds
        assert!(svg.contains(r#"font-family="DejaVu Sans""#));
        assert_eq!(svg.matches(">number of entries</text>").count(), 2);
        assert!(
            svg.contains(">error, shipped minus Ogrin's (%)</text>")
                && svg.contains(">error, shipped minus Ogrin's (ps)</text>")
        );
        assert!(svg.contains(">red: 1 past the bound below Ogrin's, optimistic for setup; dashed: bound 5%, or 2 ps under 40 ps</text>"), "{svg}");
        assert!(
            svg.contains(">-5%</text>") && svg.contains(">+5%</text>"),
            "{svg}"
        );
        assert!(
            svg.contains(">-3ps</text>") && svg.contains(">+3ps</text>"),
            "{svg}"
        );
        assert_eq!(svg.matches(r#"class="bound""#).count(), 4);
        assert_eq!(svg.matches(r#"class="zero""#).count(), 2);
        assert_eq!(red(&svg), (1, 1));

        // Shading ends at the bound: -5 of -15 to 10 is 10 of 25 bins' width
        let shade = r#"<rect class="optimistic" x="50" y="96.0" width="292.0""#;
        assert!(svg.contains(shade), "{svg}");
    }

    #[test]
    fn class_without_figures_draws_no_bar() {
        let svg = histograms_svg("empty", &[panel("hold", "ps", None)]);
        assert_eq!(svg.matches(r#"class="bar""#).count(), 0);
        assert!(svg.contains("no figures"));
    }

    #[test]
    fn class_panels_follow_classes_present() {
        let entries = vec![
            delay(Class::ClockGate, 10.0 * PS, 104.0 * PS, 100.0 * PS),
            delay(Class::ClockGate, 20.0 * PS, 12.0 * PS, 9.0 * PS),
            constraint("hold_rising", Class::Hold, 10.0 * PS, -2.0 * PS, 1.0 * PS),
            pulse(0.5 * NS, 0.8333333 * NS, 300.0 * PS),
        ];
        let panels = class_panels(&entries, &bounds()).unwrap();
        let titles: Vec<&str> = panels.iter().map(|panel| panel.title.as_str()).collect();
        assert_eq!(
            titles,
            [
                "clock gate, 2 entries, 1 without figure, least 4 and greatest 4",
                "hold, 1 entry, least -3 and greatest -3",
                "pulse width, 1 entry, 1 without figure"
            ]
        );
        assert_eq!(
            panels[0]
                .histogram
                .as_ref()
                .unwrap()
                .counts
                .iter()
                .sum::<usize>(),
            1
        );
        assert_eq!(panels[1].unit, "ps");
        assert!(panels[2].histogram.is_none());

        // The bins reach past the bound on both sides, also where every figure lies inside it
        let hold = panels[1].histogram.as_ref().unwrap();
        assert!(hold.edges[0] <= -3.0 && hold.edges[hold.edges.len() - 1] > 3.0);
        assert_eq!((panels[1].bound, panels[0].bound), (3.0, 5.0));
    }

    // Clock gate entries of 100 ps on either side of the 5 ps bound, and setup entries on either side
    // of the 3 ps bound, some failing Ogrin's test inside it: only those past the bound are red, as
    // many as the verdict counts, whatever the order of the entries.
    #[test]
    fn red_entries_are_the_verdicts_count() {
        let own = 100.0 * PS;
        let entries = vec![
            delay(Class::ClockGate, 10.0 * PS, 99.0 * PS, own),
            delay(Class::ClockGate, 20.0 * PS, 95.1 * PS, own),
            delay(Class::ClockGate, 30.0 * PS, 94.9 * PS, own),
            delay(Class::ClockGate, 40.0 * PS, 80.0 * PS, own),
            delay(Class::ClockGate, 50.0 * PS, 106.0 * PS, own),
            tested(
                "setup_rising",
                Class::Setup,
                10.0 * PS,
                98.0 * PS,
                own,
                false,
            ),
            tested(
                "setup_rising",
                Class::Setup,
                20.0 * PS,
                97.1 * PS,
                own,
                false,
            ),
            tested(
                "setup_rising",
                Class::Setup,
                30.0 * PS,
                96.9 * PS,
                own,
                false,
            ),
            tested(
                "setup_rising",
                Class::Setup,
                40.0 * PS,
                90.0 * PS,
                own,
                false,
            ),
            tested(
                "setup_rising",
                Class::Setup,
                50.0 * PS,
                96.0 * PS,
                own,
                true,
            ),
            tested(
                "setup_rising",
                Class::Setup,
                60.0 * PS,
                110.0 * PS,
                own,
                true,
            ),
        ];
        for order in [entries.clone(), entries.iter().rev().cloned().collect()] {
            let verdict = Verdict::of(&order, &[], &bounds());
            let counts: Vec<(Class, usize)> = verdict
                .optimistic
                .iter()
                .map(|class| (class.class, class.count))
                .collect();
            assert_eq!(counts, [(Class::ClockGate, 2), (Class::Setup, 2)]);

            let panels = class_panels(&order, &bounds()).unwrap();
            for (panel, class) in panels.iter().zip(&verdict.optimistic) {
                assert_eq!(panel.optimistic.iter().sum::<usize>(), class.count);
                let svg = histograms_svg("straddling", std::slice::from_ref(panel));
                assert_eq!(red(&svg).1, class.count, "{svg}");
            }

            // Every bin of the clock gate's red entries lies at or below -5%
            let gate = panels[0].histogram.as_ref().unwrap();
            for (bin, red) in panels[0].optimistic.iter().enumerate() {
                if *red > 0 {
                    assert!(gate.edges[bin] < -5.0, "{gate:?}");
                }
            }
        }
    }

    // An optimistic entry under the floor has no figure to bin, and the key names it.
    #[test]
    fn an_optimistic_entry_without_figure_is_named() {
        let entries = vec![
            delay(Class::Inverter, 10.0 * PS, 6.0 * PS, 9.0 * PS),
            delay(Class::Inverter, 20.0 * PS, 100.0 * PS, 100.0 * PS),
        ];
        let panels = class_panels(&entries, &bounds()).unwrap();
        assert_eq!(
            (
                panels[0].optimistic.iter().sum::<usize>(),
                panels[0].optimistic_unbinned
            ),
            (0, 1)
        );
        assert_eq!(Verdict::of(&entries, &[], &bounds()).optimistic[0].count, 1);
        let svg = histograms_svg("floor", &panels);
        assert!(svg.contains("; 1 more without figure</text>"), "{svg}");
    }

    // A far outlier keeps its bar, in the last bin
    #[test]
    fn an_outlier_gets_a_bar() {
        let entries = vec![
            constraint(
                "setup_rising",
                Class::Setup,
                10.0 * PS,
                90.0 * PS,
                100.0 * PS,
            ),
            constraint(
                "setup_rising",
                Class::Setup,
                20.0 * PS,
                1922.0 * PS,
                100.0 * PS,
            ),
        ];
        let panels = class_panels(&entries, &bounds()).unwrap();
        let histogram = panels[0].histogram.as_ref().unwrap();
        assert_eq!(histogram.counts.iter().sum::<usize>(), 2);
        assert_eq!(histogram.counts[histogram.counts.len() - 1], 1);
        let svg = histograms_svg("outlier", &panels);
        assert_eq!(svg.matches(r#"class="bar""#).count(), 2);
        assert_eq!(red(&svg), (1, 1));
    }

    #[test]
    fn scan_classes_get_their_own_panels() {
        let entries = vec![
            constraint(
                "hold_rising",
                Class::ScanHold,
                10.0 * PS,
                -2.0 * PS,
                1.0 * PS,
            ),
            constraint("setup_rising", Class::Setup, 10.0 * PS, 3.0 * PS, 1.0 * PS),
            constraint(
                "setup_rising",
                Class::ScanSetup,
                10.0 * PS,
                4.0 * PS,
                1.0 * PS,
            ),
        ];
        let titles: Vec<String> = class_panels(&entries, &bounds())
            .unwrap()
            .into_iter()
            .map(|panel| panel.title)
            .collect();
        assert_eq!(
            titles,
            [
                "setup, 1 entry, least 2 and greatest 2",
                "scan setup, 1 entry, least 3 and greatest 3",
                "scan hold, 1 entry, least -3 and greatest -3"
            ]
        );
    }
}
