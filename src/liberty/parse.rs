// Liberty syntax

use anyhow::{Context, Result, anyhow, bail};
use nom::branch::alt;
use nom::bytes::complete::{tag, take_while1};
use nom::character::complete::char;
use nom::combinator::{cut, map};
use nom::error::{Error, ErrorKind};
use nom::multi::{fold_many0, separated_list0};
use nom::sequence::{delimited, preceded, terminated};
use nom::{IResult, Parser};

use super::{Group, Value};

impl Group {
    // the first attribute of that name
    pub fn get(&self, key: &str) -> Option<&Value> {
        self.attributes.iter().find(|(name, _)| name == key).map(|(_, value)| value)
    }

    pub fn simple(&self, key: &str) -> Option<&str> {
        match self.get(key) {
            Some(Value::Simple(text)) => Some(text),
            _ => None,
        }
    }

    pub fn complex(&self, key: &str) -> Option<&[String]> {
        match self.get(key) {
            Some(Value::Complex(items)) => Some(items),
            _ => None,
        }
    }

    // every attribute of that name, as repeated complex attributes (voltage_map) need
    pub fn each<'a>(&'a self, key: &'a str) -> impl Iterator<Item = &'a Value> + 'a {
        self.attributes.iter().filter(move |(name, _)| name == key).map(|(_, value)| value)
    }

    pub fn all<'a>(&'a self, kind: &'a str) -> impl Iterator<Item = &'a Group> + 'a {
        self.groups.iter().filter(move |group| group.kind == kind)
    }

    pub fn name(&self) -> Option<&str> {
        self.names.first().map(String::as_str)
    }

    // how error messages name the group
    pub fn place(&self) -> String {
        format!("{} ({}) at line {}", self.kind, self.names.join(", "), self.line)
    }
}

// a comma-separated list such as "0.01, 0.02"
pub fn numbers(text: &str) -> Result<Vec<f64>> {
    text.split(',')
        .map(|item| {
            let item = item.trim();
            item.parse::<f64>()
                .ok()
                .filter(|number| number.is_finite())
                .ok_or_else(|| anyhow!("`{item}` is not a number in \"{text}\""))
        })
        .collect()
}

pub fn parse(text: &str) -> Result<Group> {
    let parser = Syntax::new(text);

    // read the one top group
    let top = (blank, |input| parser.statement(input), blank).parse(text);
    let (rest, statement) = match top {
        Ok((rest, (_, statement, _))) => (rest, statement),
        Err(nom::Err::Error(error) | nom::Err::Failure(error)) => return Err(parser.failure(error.input)),
        Err(nom::Err::Incomplete(_)) => bail!("the Liberty text ends early"),
    };
    if !rest.is_empty() {
        return Err(parser.failure(rest));
    }

    let library = match statement {
        Statement::Group(group) => group,
        Statement::Attribute(key, _) => bail!("the Liberty text starts with the attribute {key}, not a library group"),
    };
    if library.kind != "library" {
        bail!("the top group is {}, not library", library.place());
    }
    Ok(library)
}

pub fn parse_file(path: &std::path::Path) -> Result<Group> {
    let text = std::fs::read_to_string(path).with_context(|| format!("cannot read {}", path.display()))?;
    parse(&text).with_context(|| format!("in {}", path.display()))
}

enum Statement {
    Attribute(String, Value),
    Group(Group),
}

struct Syntax<'a> {
    text: &'a str,
    line_starts: Vec<usize>,
}

impl<'a> Syntax<'a> {
    fn new(text: &'a str) -> Syntax<'a> {
        let line_starts = std::iter::once(0)
            .chain(text.bytes().enumerate().filter(|(_, byte)| *byte == b'\n').map(|(at, _)| at + 1))
            .collect();
        Syntax { text, line_starts }
    }

    fn line(&self, rest: &str) -> usize {
        let offset = self.text.len() - rest.len();
        match self.line_starts.binary_search(&offset) {
            Ok(index) => index + 1,
            Err(index) => index,
        }
    }

    fn failure(&self, rest: &str) -> anyhow::Error {
        let excerpt: String = rest.lines().next().unwrap_or("").chars().take(40).collect();
        if excerpt.is_empty() {
            anyhow!("Liberty text does not parse at line {} (end of text)", self.line(rest))
        } else {
            anyhow!("Liberty text does not parse at line {}: `{}`", self.line(rest), excerpt)
        }
    }

    // key : value ;  or  key (items) ;  or  key (names) { ... }
    fn statement(&self, input: &'a str) -> IResult<&'a str, Statement> {
        let (rest, key) = terminated(identifier, blank).parse(input)?;

        if let Ok((rest, _)) = char::<_, Error<&str>>(':').parse(rest) {
            let (rest, value) = cut(delimited(blank, alt((quoted, bare)), (blank, char(';')))).parse(rest)?;
            return Ok((rest, Statement::Attribute(key.to_string(), Value::Simple(value))));
        }

        let (rest, items) = preceded(char('('), cut(terminated(items, (blank, char(')'), blank)))).parse(rest)?;
        if let Ok((rest, _)) = char::<_, Error<&str>>(';').parse(rest) {
            return Ok((rest, Statement::Attribute(key.to_string(), Value::Complex(items))));
        }

        let body = fold_many0(
            preceded(blank, |input| self.statement(input)),
            || (Vec::new(), Vec::new()),
            |(mut attributes, mut groups), statement| {
                match statement {
                    Statement::Attribute(key, value) => attributes.push((key, value)),
                    Statement::Group(group) => groups.push(group),
                }
                (attributes, groups)
            },
        );
        let (rest, (attributes, groups)) =
            preceded(char('{'), cut(terminated(body, (blank, char('}'))))).parse(rest)?;
        let group = Group { kind: key.to_string(), names: items, attributes, groups, line: self.line(input) };
        Ok((rest, Statement::Group(group)))
    }
}

// the items of a complex attribute or the names of a group, possibly none
fn items(input: &str) -> IResult<&str, Vec<String>> {
    preceded(blank, separated_list0((blank, char(','), blank), alt((quoted, bare)))).parse(input)
}

fn identifier(input: &str) -> IResult<&str, &str> {
    take_while1(|c: char| c.is_ascii_alphanumeric() || c == '_').parse(input)
}

fn bare(input: &str) -> IResult<&str, String> {
    map(
        take_while1(|c: char| !c.is_whitespace() && !matches!(c, ';' | ',' | ':' | '(' | ')' | '{' | '}' | '"' | '\\')),
        str::to_string,
    )
    .parse(input)
}

// a backslash line continuation inside the quotes is dropped with its newline
fn quoted(input: &str) -> IResult<&str, String> {
    let (after, _) = char('"').parse(input)?;
    let end = after.find('"').ok_or(nom::Err::Failure(Error::new(input, ErrorKind::Char)))?;
    let (inside, rest) = (&after[..end], &after[end + 1..]);
    if !inside.contains('\\') {
        return Ok((rest, inside.to_string()));
    }
    let mut text = String::with_capacity(inside.len());
    let mut lines = inside.split('\n').peekable();
    while let Some(line) = lines.next() {
        match line.trim_end().strip_suffix('\\') {
            Some(joined) if lines.peek().is_some() => text.push_str(joined),
            _ => {
                text.push_str(line);
                if lines.peek().is_some() {
                    text.push('\n');
                }
            }
        }
    }
    Ok((rest, text))
}

// whitespace, comments and backslash line continuations
fn blank(input: &str) -> IResult<&str, ()> {
    let mut rest = input;
    loop {
        rest = rest.trim_start();
        if let Ok((after, _)) = tag::<_, _, Error<&str>>("/*").parse(rest) {
            // an open comment is a failure, so the error points at it and not at the statement before
            let end = after.find("*/").ok_or(nom::Err::Failure(Error::new(rest, ErrorKind::TakeUntil)))?;
            rest = &after[end + 2..];
        } else if let Some(after) = rest.strip_prefix("//") {
            rest = after.find('\n').map_or("", |end| &after[end..]);
        } else if let Some(after) = rest.strip_prefix('\\') {
            let after = after.trim_start_matches([' ', '\t', '\r']);
            if !after.starts_with('\n') {
                return Ok((rest, ()));
            }
            rest = after;
        } else {
            return Ok((rest, ()));
        }
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    fn error_of(text: &str) -> String {
        format!("{:#}", parse(text).unwrap_err())
    }

    #[test]
    fn groups_and_attributes() {
        let text = "library (demo) {\n  /* units */\n  time_unit : \"1ns\" ;\n  slew : 0.5;\n  // a note\n  mode : top;\n  \
                    capacitive_load_unit(1.0, \"pf\");\n  define(sim_opt,timing,string);\n  cell (\"inv\") {\n    area : 1.25;\n    \
                    pin (A) { direction : input; }\n    timing () { }\n  }\n}\n";
        let library = parse(text).unwrap();
        assert_eq!(library.kind, "library");
        assert_eq!(library.names, ["demo"]);
        assert_eq!(library.line, 1);
        assert_eq!(library.simple("time_unit"), Some("1ns"));
        assert_eq!(library.simple("slew"), Some("0.5"));
        assert_eq!(library.simple("mode"), Some("top"));
        assert_eq!(library.complex("capacitive_load_unit").unwrap(), ["1.0", "pf"]);
        assert_eq!(library.complex("define").unwrap(), ["sim_opt", "timing", "string"]);
        let cell = library.all("cell").next().unwrap();
        assert_eq!((cell.names.as_slice(), cell.line), (["inv".to_string()].as_slice(), 9));
        assert_eq!(cell.simple("area"), Some("1.25"));
        let pin = cell.all("pin").next().unwrap();
        assert_eq!((pin.name(), pin.line, pin.simple("direction")), (Some("A"), 11, Some("input")));
        let timing = cell.all("timing").next().unwrap();
        assert!(timing.names.is_empty() && timing.attributes.is_empty());
    }

    #[test]
    fn continued_values() {
        let text = "library (demo) {\n  values(\"1, 2\", \\\n    \"3, 4\");\n  table : \"L H : \\\n - \";\n}";
        let library = parse(text).unwrap();
        assert_eq!(library.complex("values").unwrap(), ["1, 2", "3, 4"]);
        assert_eq!(library.simple("table"), Some("L H :  - "));
    }

    #[test]
    fn repeated_attributes() {
        let library = parse("library (demo) { voltage_map(VPWR, 1.8); voltage_map(VGND, 0); }").unwrap();
        assert_eq!(library.each("voltage_map").count(), 2);
        assert!(library.get("voltage_unit").is_none());
    }

    #[test]
    fn a_bad_line_fails_with_its_number() {
        let error = error_of("library (demo) {\n  a : 1;\n  cell (x) {\n    area 2;\n  }\n}\n");
        assert!(error.contains("line 4") && error.contains("area 2"), "{error}");
        let error = error_of("library (demo) {\n  a : 1\n}\n");
        assert!(error.contains("line 3"), "{error}");
    }

    #[test]
    fn an_open_group_or_comment_fails() {
        let error = error_of("library (demo) {\n  cell (x) {\n    area : 2;\n  }\n");
        assert!(error.contains("line 5"), "{error}");
        let error = error_of("library (demo) {\n  /* open\n  a : 1;\n}\n");
        assert!(error.contains("line 2") && error.contains("/* open"), "{error}");
    }

    #[test]
    fn an_open_quote_fails_at_the_quote() {
        let error = error_of("library (demo) {\n  a : 1;\n  b : \"open;\n  c : 2;\n}\n");
        assert!(error.contains("line 3") && error.contains("\"open"), "{error}");
    }

    #[test]
    fn text_after_the_library_fails() {
        let error = error_of("library (demo) { }\nlibrary (other) { }\n");
        assert!(error.contains("line 2"), "{error}");
    }

    #[test]
    fn a_top_group_other_than_library_fails() {
        assert!(error_of("cell (x) { }").contains("not library"));
        assert!(parse("").is_err());
    }

    #[test]
    fn number_lists() {
        assert_eq!(numbers("0.01, 0.02,1e-3").unwrap(), [0.01, 0.02, 0.001]);
        assert!(format!("{:#}", numbers("0.01, x").unwrap_err()).contains("`x`"));
        assert!(numbers("0.01,, 0.02").is_err());
        assert!(numbers("").is_err());
        assert!(numbers("inf").is_err());
    }

    #[test]
    fn the_shipped_library_parses() {
        let root = std::env::var("PDK_ROOT").expect("PDK_ROOT is not set");
        let path =
            std::path::Path::new(&root).join("sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib");
        let start = std::time::Instant::now();
        let library = parse_file(&path).unwrap();
        let elapsed = start.elapsed().as_secs_f64();
        assert_eq!(library.name(), Some("sky130_fd_sc_hd__tt_025C_1v80"));
        assert!(library.all("cell").count() > 400);
        let inverter = library.all("cell").find(|cell| cell.name() == Some("sky130_fd_sc_hd__clkinv_8")).unwrap();
        assert!(inverter.line > 1);
        assert!(elapsed < 2.0, "parsing took {elapsed} s");
    }
}
