use super::compare::{class_figures, histogram, trimmed, Class, Entry, Histogram};
use anyhow::{Context, Result};
use std::fmt::Write;

const WIDTH: f64 = 800.0;
const TITLE_HEIGHT: f64 = 40.0;
const PANEL_HEIGHT: f64 = 250.0;
const LEFT: f64 = 50.0;
const RIGHT: f64 = 20.0;
const BAR_TOP: f64 = 50.0; // below the panel top, leaves room for the tallest count
const BAR_HEIGHT: f64 = 140.0;

pub struct Panel {
    pub title: String,
    pub unit: String,
    pub histogram: Histogram,
}

/// One panel per class present in `entries`, binned on the class edges.
pub fn class_panels(entries: &[Entry]) -> Result<Vec<Panel>> {
    let mut panels = Vec::new();
    for class in Class::ALL {
        let members = entries.iter().filter(|entry| entry.class == class).count();
        if members == 0 {
            continue;
        }
        let figures = class_figures(entries, class);
        let histogram = histogram(&figures, &class.edges())
            .with_context(|| format!("histogram of class {}", class.name()))?;
        let noun = if members == 1 { "entry" } else { "entries" };
        let mut title = format!("{}, {members} {noun}", class.name());
        if figures.len() < members {
            write!(title, ", {} without figure", members - figures.len())?;
        }
        panels.push(Panel {
            title,
            unit: class.unit().to_string(),
            histogram,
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
        r#"<svg xmlns="http://www.w3.org/2000/svg" width="{WIDTH}" height="{height}" viewBox="0 0 {WIDTH} {height}" font-family="sans-serif">"#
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
    let counts = &panel.histogram.counts;
    let width = WIDTH - LEFT - RIGHT;
    let bin_width = width / counts.len().max(1) as f64;
    let base = top + BAR_TOP + BAR_HEIGHT;
    let tallest = counts.iter().copied().max().unwrap_or(0);

    // Title and axes
    let _ = writeln!(
        svg,
        r#"<text class="panel-title" x="{LEFT}" y="{:.1}" font-size="13">{} ({})</text>"#,
        top + 22.0,
        escape(&panel.title),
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
    if tallest == 0 {
        let _ = writeln!(
            svg,
            r#"<text x="{:.1}" y="{:.1}" font-size="12" text-anchor="middle">no figures</text>"#,
            LEFT + width / 2.0,
            base - BAR_HEIGHT / 2.0
        );
    }

    // Bars and counts
    for (bin, count) in counts.iter().enumerate() {
        if *count == 0 {
            continue;
        }
        let left = LEFT + bin_width * bin as f64;
        let bar = BAR_HEIGHT * *count as f64 / tallest as f64;
        let _ = writeln!(
            svg,
            r##"<rect class="bar" x="{:.1}" y="{:.1}" width="{:.1}" height="{bar:.1}" fill="#4a78b0"/>"##,
            left + 1.0,
            base - bar,
            (bin_width - 2.0).max(1.0)
        );
        let _ = writeln!(
            svg,
            r#"<text x="{:.1}" y="{:.1}" font-size="10" text-anchor="middle">{count}</text>"#,
            left + bin_width / 2.0,
            base - bar - 3.0
        );
    }

    // Bin labels. Edge values sit under the bin boundaries and the open end bins get their own
    // row; text is kept upright because some image viewers drop rotated text.
    let edges = &panel.histogram.edges;
    for (position, edge) in edges.iter().enumerate() {
        let x = LEFT + bin_width * (position + 1) as f64;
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
    for bin in [0, edges.len()] {
        let _ = writeln!(
            svg,
            r#"<text x="{:.1}" y="{:.1}" font-size="10" text-anchor="middle">{}</text>"#,
            LEFT + bin_width * (bin as f64 + 0.5),
            base + 30.0,
            escape(&panel.histogram.bin_label(bin))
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
    use crate::audit::compare::tests::{constraint, delay};

    const PS: f64 = 1e-12;

    #[test]
    fn one_title_per_panel_and_one_bar_per_filled_bin() {
        let edges = [-10.0, -5.0, 0.0, 5.0, 10.0];
        let first = histogram(&[-12.0, -3.0, 0.0, 4.9, 5.0, 17.0, 60.0], &edges).unwrap(); // 5 filled bins
        let second = histogram(&[1.0, 2.0], &edges).unwrap(); // 1 filled bin
        let panels = [
            Panel {
                title: "clock gate".into(),
                unit: "%".into(),
                histogram: first,
            },
            Panel {
                title: "setup & hold".into(),
                unit: "ps".into(),
                histogram: second,
            },
        ];
        let svg = histograms_svg("tt_025C_1v80 <audit>", &panels);

        assert_eq!(svg.matches(r#"class="panel-title""#).count(), 2);
        assert_eq!(svg.matches(r#"class="bar""#).count(), 6);
        assert!(svg.contains(">clock gate (%)</text>"));
        assert!(svg.contains(">setup &amp; hold (ps)</text>"));
        assert!(svg.contains("tt_025C_1v80 &lt;audit&gt;"));
        assert!(svg.contains(">&lt; -10</text>") && svg.contains(">&gt;= 10</text>"));
        assert_eq!(svg.matches(">-5</text>").count(), 2);
        assert!(svg.starts_with("<svg ") && svg.ends_with("</svg>\n"));
        assert!(!svg.contains("<script"));
    }

    #[test]
    fn empty_histogram_draws_no_bar() {
        let panels = [Panel {
            title: "hold".into(),
            unit: "ps".into(),
            histogram: histogram(&[], &[0.0, 5.0]).unwrap(),
        }];
        let svg = histograms_svg("empty", &panels);
        assert_eq!(svg.matches(r#"class="bar""#).count(), 0);
        assert!(svg.contains("no figures"));
    }

    #[test]
    fn class_panels_follow_classes_present() {
        let entries = vec![
            delay(Class::ClockGate, 10.0 * PS, 104.0 * PS, 100.0 * PS),
            delay(Class::ClockGate, 20.0 * PS, 12.0 * PS, 9.0 * PS),
            constraint("hold_rising", Class::Hold, 10.0 * PS, -2.0 * PS, 1.0 * PS),
        ];
        let panels = class_panels(&entries).unwrap();
        let titles: Vec<&str> = panels.iter().map(|panel| panel.title.as_str()).collect();
        assert_eq!(
            titles,
            ["clock gate, 2 entries, 1 without figure", "hold, 1 entry"]
        );
        assert_eq!(panels[0].histogram.counts.iter().sum::<usize>(), 1);
        assert_eq!(panels[1].unit, "ps");
    }
}
