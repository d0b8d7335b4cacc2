// SVG line charts

use std::fmt::Write;

const PALETTE: [&str; 6] = ["#1f77b4", "#d62728", "#2ca02c", "#9467bd", "#ff7f0e", "#8c564b"];
const WIDTH: f64 = 380.0;
const HEIGHT: f64 = 280.0;
const LEFT: f64 = 62.0;
const RIGHT: f64 = 14.0;
const TOP: f64 = 34.0;
const BOTTOM: f64 = 44.0;

pub struct Line {
    pub label: String,
    pub points: Vec<(f64, f64)>,
}

pub struct Panel {
    pub title: String,
    pub lines: Vec<Line>,
    // horizontal reference lines with their labels, always inside the range
    pub levels: Vec<(String, f64)>,
}

// panels side by side, one colour a line in the order given
pub fn chart(title: &str, x_label: &str, y_label: &str, panels: &[Panel]) -> String {
    let mut svg = String::new();
    let total = WIDTH * panels.len().max(1) as f64;
    let _ = writeln!(svg, r#"<svg xmlns="http://www.w3.org/2000/svg" width="{total}" height="{}" font-family="sans-serif" font-size="11">"#, HEIGHT + 20.0);
    let _ = writeln!(svg, r#"<rect width="100%" height="100%" fill="white"/>"#);
    let _ = writeln!(svg, r#"<text x="8" y="14" font-size="12">{}</text>"#, escape(title));
    for (index, panel) in panels.iter().enumerate() {
        panel_svg(&mut svg, WIDTH * index as f64, 20.0, x_label, y_label, panel);
    }
    svg += "</svg>\n";
    svg
}

fn panel_svg(svg: &mut String, x0: f64, y0: f64, x_label: &str, y_label: &str, panel: &Panel) {
    let points: Vec<(f64, f64)> = panel.lines.iter().flat_map(|line| line.points.iter().copied()).collect();
    let (x_low, x_high) = range(points.iter().map(|point| point.0));
    let (y_low, y_high) = range(points.iter().map(|point| point.1).chain(panel.levels.iter().map(|(_, level)| *level)));
    let (y_ticks, y_low, y_high) = ticks(y_low, y_high);
    let (x_ticks, x_low, x_high) = ticks(x_low, x_high);
    let plot_w = WIDTH - LEFT - RIGHT;
    let plot_h = HEIGHT - TOP - BOTTOM;
    let x = |value: f64| x0 + LEFT + (value - x_low) / (x_high - x_low) * plot_w;
    let y = |value: f64| y0 + TOP + plot_h - (value - y_low) / (y_high - y_low) * plot_h;

    // frame, grid and axis labels
    let _ = writeln!(svg, r#"<text x="{}" y="{}" font-size="12">{}</text>"#, x0 + LEFT, y0 + 16.0, escape(&panel.title));
    let _ = writeln!(svg, r##"<rect x="{}" y="{}" width="{plot_w}" height="{plot_h}" fill="none" stroke="#444"/>"##, x0 + LEFT, y0 + TOP);
    for tick in &x_ticks {
        let _ = writeln!(svg, r##"<line x1="{0:.1}" y1="{1:.1}" x2="{0:.1}" y2="{2:.1}" stroke="#ddd"/>"##, x(*tick), y0 + TOP, y0 + TOP + plot_h);
        let _ = writeln!(svg, r#"<text x="{:.1}" y="{:.1}" text-anchor="middle">{}</text>"#, x(*tick), y0 + TOP + plot_h + 14.0, label(*tick));
    }
    for tick in &y_ticks {
        let _ = writeln!(svg, r##"<line x1="{0:.1}" y1="{1:.1}" x2="{2:.1}" y2="{1:.1}" stroke="#ddd"/>"##, x0 + LEFT, y(*tick), x0 + LEFT + plot_w);
        let _ = writeln!(svg, r#"<text x="{:.1}" y="{:.1}" text-anchor="end">{}</text>"#, x0 + LEFT - 4.0, y(*tick) + 4.0, label(*tick));
    }
    let _ = writeln!(svg, r#"<text x="{:.1}" y="{:.1}" text-anchor="middle">{}</text>"#, x0 + LEFT + plot_w / 2.0, y0 + HEIGHT - 10.0, escape(x_label));
    let _ = writeln!(
        svg,
        r#"<text x="{0:.1}" y="{1:.1}" text-anchor="middle" transform="rotate(-90 {0:.1} {1:.1})">{2}</text>"#,
        x0 + 14.0, y0 + TOP + plot_h / 2.0, escape(y_label)
    );

    // reference levels, dashed and labelled at the right, below the line where it runs along the top
    for (text, level) in &panel.levels {
        let _ = writeln!(svg, r##"<line x1="{:.1}" y1="{2:.1}" x2="{:.1}" y2="{2:.1}" stroke="#444" stroke-dasharray="4 3"/>"##, x0 + LEFT, x0 + LEFT + plot_w, y(*level));
        let label_y = if y(*level) - (y0 + TOP) < 14.0 { y(*level) + 12.0 } else { y(*level) - 4.0 };
        let _ = writeln!(svg, r#"<text x="{:.1}" y="{label_y:.1}" text-anchor="end">{}</text>"#, x0 + LEFT + plot_w - 4.0, escape(text));
    }

    // one polyline a line, with its points marked
    for (number, line) in panel.lines.iter().enumerate() {
        let colour = PALETTE[number % PALETTE.len()];
        let path: Vec<String> = line.points.iter().map(|(a, b)| format!("{:.1},{:.1}", x(*a), y(*b))).collect();
        let _ = writeln!(svg, r#"<polyline points="{}" fill="none" stroke="{colour}" stroke-width="1.5"/>"#, path.join(" "));
        for (a, b) in &line.points {
            let _ = writeln!(svg, r#"<circle cx="{:.1}" cy="{:.1}" r="2" fill="{colour}"/>"#, x(*a), y(*b));
        }
        let legend_y = y0 + TOP + 12.0 + 13.0 * number as f64;
        let _ = writeln!(svg, r#"<line x1="{0:.1}" y1="{1:.1}" x2="{2:.1}" y2="{1:.1}" stroke="{colour}" stroke-width="2"/>"#, x0 + LEFT + 8.0, legend_y - 4.0, x0 + LEFT + 24.0);
        let _ = writeln!(svg, r#"<text x="{:.1}" y="{legend_y:.1}">{}</text>"#, x0 + LEFT + 28.0, escape(&line.label));
    }
}

// a histogram: one bar a bin of unit width at its lower edge, with marked positions drawn as lines
pub fn bars(title: &str, x_label: &str, bins: &[(f64, usize)], marks: &[f64]) -> String {
    let width = 2.0 * WIDTH;
    let plot_w = width - LEFT - RIGHT;
    let plot_h = HEIGHT - TOP - BOTTOM;
    let (x_low, x_high) = range(bins.iter().flat_map(|(low, _)| [*low, low + 1.0]).chain(marks.iter().map(|mark| mark - 1.0)).chain(marks.iter().map(|mark| mark + 1.0)));
    let (x_ticks, x_low, x_high) = ticks(x_low, x_high);
    let most = bins.iter().map(|(_, count)| *count).max().unwrap_or(1).max(1) as f64;
    let (y_ticks, _, y_high) = ticks(0.0, most);
    let x = |value: f64| LEFT + (value - x_low) / (x_high - x_low) * plot_w;
    let y = |value: f64| 20.0 + TOP + plot_h - value / y_high * plot_h;
    let mut svg = String::new();
    let _ = writeln!(svg, r#"<svg xmlns="http://www.w3.org/2000/svg" width="{width}" height="{}" font-family="sans-serif" font-size="11">"#, HEIGHT + 20.0);
    let _ = writeln!(svg, r#"<rect width="100%" height="100%" fill="white"/>"#);
    let _ = writeln!(svg, r#"<text x="8" y="14" font-size="12">{}</text>"#, escape(title));
    let _ = writeln!(svg, r##"<rect x="{LEFT}" y="{}" width="{plot_w}" height="{plot_h}" fill="none" stroke="#444"/>"##, 20.0 + TOP);
    for tick in &x_ticks {
        let _ = writeln!(svg, r#"<text x="{:.1}" y="{:.1}" text-anchor="middle">{}</text>"#, x(*tick), 20.0 + TOP + plot_h + 14.0, label(*tick));
    }
    for tick in &y_ticks {
        let _ = writeln!(svg, r##"<line x1="{LEFT}" y1="{0:.1}" x2="{1:.1}" y2="{0:.1}" stroke="#ddd"/>"##, y(*tick), LEFT + plot_w);
        let _ = writeln!(svg, r#"<text x="{:.1}" y="{:.1}" text-anchor="end">{}</text>"#, LEFT - 4.0, y(*tick) + 4.0, label(*tick));
    }
    for (low, count) in bins {
        let _ = writeln!(svg, r##"<rect x="{:.1}" y="{:.1}" width="{:.1}" height="{:.1}" fill="#1f77b4"/>"##, x(*low), y(*count as f64), x(low + 1.0) - x(*low), y(0.0) - y(*count as f64));
    }
    for mark in marks {
        let _ = writeln!(svg, r##"<line x1="{0:.1}" y1="{1:.1}" x2="{0:.1}" y2="{2:.1}" stroke="#d62728" stroke-dasharray="4 3"/>"##, x(*mark), 20.0 + TOP, 20.0 + TOP + plot_h);
    }
    let _ = writeln!(svg, r#"<text x="{:.1}" y="{:.1}" text-anchor="middle">{}</text>"#, LEFT + plot_w / 2.0, HEIGHT + 10.0, escape(x_label));
    let _ = writeln!(svg, r#"<text x="14" y="{0:.1}" text-anchor="middle" transform="rotate(-90 14 {0:.1})">points</text>"#, 20.0 + TOP + plot_h / 2.0);
    svg += "</svg>\n";
    svg
}

fn range(values: impl Iterator<Item = f64>) -> (f64, f64) {
    let (low, high) = values.filter(|value| value.is_finite()).fold((f64::INFINITY, f64::NEG_INFINITY), |(low, high), value| (low.min(value), high.max(value)));
    if !low.is_finite() {
        return (0.0, 1.0);
    }
    if high - low <= 1e-12 * high.abs().max(1.0) {
        return (low - 0.5, high + 0.5);
    }
    (low, high)
}

// about five round ticks that span the range, and the range widened to them
fn ticks(low: f64, high: f64) -> (Vec<f64>, f64, f64) {
    let raw = (high - low) / 5.0;
    let magnitude = 10f64.powf(raw.log10().floor());
    let step = [1.0, 2.0, 2.5, 5.0, 10.0].iter().map(|factor| factor * magnitude).find(|step| *step >= raw).unwrap_or(10.0 * magnitude);
    let first = (low / step).floor() * step;
    let last = (high / step).ceil() * step;
    let count = ((last - first) / step).round() as usize;
    ((0..=count).map(|index| first + step * index as f64).collect(), first, last)
}

fn label(value: f64) -> String {
    let text = format!("{value:.3}");
    text.trim_end_matches('0').trim_end_matches('.').to_string()
}

fn escape(text: &str) -> String {
    text.replace('&', "&amp;").replace('<', "&lt;").replace('>', "&gt;")
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn a_chart_holds_every_line_and_its_points() {
        let panel = Panel {
            title: "cell_rise".into(),
            lines: vec![
                Line { label: "1.80 V".into(), points: vec![(-40.0, 50.0), (25.0, 55.0), (125.0, 62.0)] },
                Line { label: "1.20 V".into(), points: vec![(-40.0, 90.0), (25.0, 88.0), (125.0, 95.0)] },
            ],
            levels: vec![],
        };
        let svg = chart("nand2_1 A>Y", "temperature (C)", "delay (ps)", &[panel]);
        assert_eq!(svg.matches("<polyline").count(), 2);
        assert_eq!(svg.matches("<circle").count(), 6);
        assert!(svg.contains("1.80 V") && svg.contains("A&gt;Y") && svg.ends_with("</svg>\n"));
    }

    #[test]
    fn a_level_outside_the_points_widens_the_range_and_is_drawn() {
        let panel = Panel { title: "cell_rise".into(), lines: vec![Line { label: "1.80 V".into(), points: vec![(-40.0, 0.2), (125.0, 0.6)] }], levels: vec![("bound".into(), 1.0)] };
        let svg = chart("history", "temperature (C)", "share of the bound", &[panel]);
        assert_eq!(svg.matches("stroke-dasharray").count(), 1);
        assert!(svg.contains(">bound</text>"));
        assert!(svg.contains(">1</text>"), "no tick at the bound");
    }

    #[test]
    fn a_histogram_holds_a_bar_a_bin_and_its_marks() {
        let svg = bars("method B", "relative error (%)", &[(-1.0, 3), (0.0, 7), (4.0, 1)], &[-5.0, 5.0]);
        assert_eq!(svg.matches("fill=\"#1f77b4\"").count(), 3);
        assert_eq!(svg.matches("stroke-dasharray").count(), 2);
    }

    #[test]
    fn ticks_span_the_range_in_round_steps() {
        let (found, low, high) = ticks(-40.0, 125.0);
        assert_eq!((low, high), (-50.0, 150.0));
        assert_eq!(found, [-50.0, 0.0, 50.0, 100.0, 150.0]);
        let (flat, low, high) = ticks(range([3.0, 3.0].into_iter()).0, range([3.0, 3.0].into_iter()).1);
        assert!(low < 3.0 && high > 3.0 && flat.len() >= 2);
    }
}
