// Result lines printed by the control scripts

use anyhow::{Result, anyhow};
use nom::{
    IResult, Parser,
    branch::alt,
    bytes::complete::{tag, take_while1},
    character::complete::{digit1, space0, space1},
    combinator::{all_consuming, map, map_res, opt},
    multi::many1,
    number::complete::double,
    sequence::{preceded, separated_pair},
};

// a measure that failed prints its name with nothing after the equals sign
#[derive(Clone, Debug, PartialEq)]
pub struct Line {
    pub job: usize,
    pub values: Vec<(String, Option<f64>)>,
}

fn name(input: &str) -> IResult<&str, &str> {
    take_while1(|c: char| c.is_ascii_alphanumeric() || c == '_').parse(input)
}

fn value(input: &str) -> IResult<&str, Option<f64>> {
    alt((map(double, Some), map(tag(""), |_| None))).parse(input)
}

fn pair(input: &str) -> IResult<&str, (String, Option<f64>)> {
    map(preceded(space1, separated_pair(name, tag("="), value)), |(key, found)| (key.to_string(), found)).parse(input)
}

fn line(input: &str) -> IResult<&str, Line> {
    map(
        (tag("RESULT"), space1, tag("job="), map_res(digit1, str::parse::<usize>), many1(pair), opt(space0)),
        |(_, _, _, job, values, _)| Line { job, values },
    )
    .parse(input)
}

// Ok(None) for a line that is no result; an error for a result line that does not parse
pub fn parse(text: &str) -> Result<Option<Line>> {
    let text = text.trim_end();
    if !text.starts_with("RESULT") {
        return Ok(None);
    }
    let (_, found) = all_consuming(line).parse(text).map_err(|_| anyhow!("cannot parse the result line {text:?}"))?;
    for (key, number) in &found.values {
        if number.is_some_and(|number| !number.is_finite()) {
            return Err(anyhow!("the result line {text:?} gives {key} a value that is not finite"));
        }
    }
    Ok(Some(found))
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn a_full_line_parses() {
        let found = parse("RESULT job=12 delay_first=5.2367E-10 slew_first=-2.06241E-10 settle_first=9.4e-09").unwrap().unwrap();
        assert_eq!(found.job, 12);
        assert_eq!(found.values[0], ("delay_first".to_string(), Some(5.2367e-10)));
        assert_eq!(found.values[1].1, Some(-2.06241e-10));
    }

    #[test]
    fn a_failed_measure_has_no_value() {
        let found = parse("RESULT job=3 delay_first= slew_first=1e-10").unwrap().unwrap();
        assert_eq!(found.values[0], ("delay_first".to_string(), None));
        assert_eq!(found.values[1].1, Some(1e-10));
    }

    #[test]
    fn other_lines_are_no_results() {
        assert_eq!(parse("Doing analysis at TEMP = 25").unwrap(), None);
        assert_eq!(parse("").unwrap(), None);
    }

    #[test]
    fn a_garbled_result_line_fails() {
        for text in ["RESULT job=x delay=1e-10", "RESULT job=3", "RESULT job=3 delay=1e-10abc", "RESULT job=3 delay 1e-10",
                     "RESULT job=3 delay=nan"] {
            assert!(parse(text).is_err(), "{text}");
        }
    }
}
