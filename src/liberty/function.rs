// Liberty boolean functions

use std::collections::{BTreeMap, BTreeSet};

use anyhow::{Context, Result, anyhow, bail};
use nom::branch::alt;
use nom::bytes::complete::take_while1;
use nom::character::complete::{char, multispace0, one_of, satisfy};
use nom::combinator::{cut, map, map_res, peek};
use nom::multi::many0;
use nom::sequence::{delimited, preceded};
use nom::{IResult, Parser};

#[derive(Clone, Debug, PartialEq, Eq)]
pub enum Expr {
    Constant(bool),
    Name(String),
    Not(Box<Expr>),
    And(Box<Expr>, Box<Expr>),
    Xor(Box<Expr>, Box<Expr>),
    Or(Box<Expr>, Box<Expr>),
}

impl Expr {
    pub fn eval(&self, levels: &BTreeMap<String, bool>) -> Result<bool> {
        Ok(match self {
            Expr::Constant(level) => *level,
            Expr::Name(name) => *levels.get(name).ok_or_else(|| anyhow!("no level is given for {name}"))?,
            Expr::Not(inner) => !inner.eval(levels)?,
            Expr::And(left, right) => left.eval(levels)? & right.eval(levels)?,
            Expr::Xor(left, right) => left.eval(levels)? ^ right.eval(levels)?,
            Expr::Or(left, right) => left.eval(levels)? | right.eval(levels)?,
        })
    }

    pub fn names(&self) -> BTreeSet<String> {
        let mut names = BTreeSet::new();
        self.collect_names(&mut names);
        names
    }

    fn collect_names(&self, names: &mut BTreeSet<String>) {
        match self {
            Expr::Constant(_) => {}
            Expr::Name(name) => {
                names.insert(name.clone());
            }
            Expr::Not(inner) => inner.collect_names(names),
            Expr::And(left, right) | Expr::Xor(left, right) | Expr::Or(left, right) => {
                left.collect_names(names);
                right.collect_names(names);
            }
        }
    }
}

// Whether an arc's timing_sense matches its output's function: under every state of the other inputs that its when
// admits, the related pin's rise moves the output up (positive_unate) or down (negative_unate), and when admits one
// state at least. A non_unate arc is not checked here.
pub fn check_sense(function_text: &str, when_text: &str, related: &str, sense: &str) -> Result<()> {
    let function = parse(function_text)?;
    let when = parse(when_text)?;
    let rising = match sense {
        "positive_unate" => true,
        "negative_unate" => false,
        "non_unate" => return Ok(()),
        other => bail!("timing_sense {other:?} is not positive_unate, negative_unate or non_unate"),
    };
    if when.names().contains(related) {
        bail!("when {when_text:?} names the related pin {related}");
    }
    let others: Vec<String> = function.names().union(&when.names()).filter(|name| *name != related).cloned().collect();
    let mut admitted = 0;
    for code in 0..(1u64 << others.len()) {
        let mut levels: BTreeMap<String, bool> = others.iter().enumerate().map(|(bit, name)| (name.clone(), code >> bit & 1 == 1)).collect();
        if !when.eval(&levels)? {
            continue;
        }
        admitted += 1;
        levels.insert(related.to_string(), false);
        let low = function.eval(&levels)?;
        levels.insert(related.to_string(), true);
        let high = function.eval(&levels)?;
        if (low, high) != (!rising, rising) {
            levels.remove(related);
            let state: Vec<String> = levels.iter().map(|(name, level)| format!("{name}={}", u8::from(*level))).collect();
            bail!("{sense} from {related} does not match the function {function_text:?} under {}: {related} rising takes it from {} to {}", state.join(" "), u8::from(low), u8::from(high));
        }
    }
    if admitted == 0 {
        bail!("when {when_text:?} admits no state");
    }
    Ok(())
}

pub fn parse(text: &str) -> Result<Expr> {
    match delimited(multispace0, or, multispace0).parse(text) {
        Ok(("", expr)) => Ok(expr),
        Ok((rest, _)) => bail!("the function \"{text}\" does not parse at `{rest}`"),
        Err(nom::Err::Error(error) | nom::Err::Failure(error)) => {
            bail!("the function \"{text}\" does not parse at `{}`", error.input)
        }
        Err(nom::Err::Incomplete(_)) => bail!("the function \"{text}\" ends early"),
    }
}

// precedence from loose to tight: OR, XOR, AND, NOT
fn or(input: &str) -> IResult<&str, Expr> {
    let operator = delimited(multispace0, one_of("|+"), multispace0);
    chain(input, xor, operator, Expr::Or)
}

fn xor(input: &str) -> IResult<&str, Expr> {
    let operator = delimited(multispace0, char('^'), multispace0);
    chain(input, and, operator, Expr::Xor)
}

// whitespace or plain adjacency between two operands is an AND as well
fn and(input: &str) -> IResult<&str, Expr> {
    let explicit = map(delimited(multispace0, one_of("&*"), multispace0), |_| ());
    let implicit = map(
        preceded(multispace0, peek(satisfy(|c| c.is_ascii_alphanumeric() || matches!(c, '_' | '!' | '(')))),
        |_| (),
    );
    chain(input, not, alt((explicit, implicit)), Expr::And)
}

fn chain<'a, O>(
    input: &'a str,
    operand: fn(&'a str) -> IResult<&'a str, Expr>,
    operator: impl Parser<&'a str, Output = O, Error = nom::error::Error<&'a str>>,
    join: fn(Box<Expr>, Box<Expr>) -> Expr,
) -> IResult<&'a str, Expr> {
    let (rest, first) = operand(input)?;
    let (rest, others) = many0(preceded(operator, cut(operand))).parse(rest)?;
    Ok((rest, others.into_iter().fold(first, |left, right| join(Box::new(left), Box::new(right)))))
}

fn not(input: &str) -> IResult<&str, Expr> {
    let prefix = map(preceded((char('!'), multispace0), cut(not)), |inner| Expr::Not(Box::new(inner)));
    let postfix = map((primary, many0(preceded(multispace0, char('\'')))), |(inner, marks)| {
        marks.iter().fold(inner, |inner, _| Expr::Not(Box::new(inner)))
    });
    alt((prefix, postfix)).parse(input)
}

fn primary(input: &str) -> IResult<&str, Expr> {
    let group = delimited((char('('), multispace0), cut(or), cut((multispace0, char(')'))));
    alt((group, map_res(word, operand))).parse(input)
}

fn word(input: &str) -> IResult<&str, &str> {
    take_while1(|c: char| c.is_ascii_alphanumeric() || matches!(c, '_' | '[' | ']')).parse(input)
}

fn operand(word: &str) -> Result<Expr> {
    match word {
        "0" => Ok(Expr::Constant(false)),
        "1" => Ok(Expr::Constant(true)),
        _ if word.starts_with(|c: char| c.is_ascii_alphabetic() || c == '_') => Ok(Expr::Name(word.to_string())),
        _ => bail!("`{word}` is neither a name nor a constant"),
    }
}

// minimal sum of products over names, by Quine-McCluskey with a greedy cover of the primes
pub fn sop(minterms: &[BTreeMap<String, bool>], names: &[String]) -> Result<String> {
    if names.len() >= 32 {
        bail!("a sum of products over {} names is too wide", names.len());
    }
    let width = names.len();
    let full = (1u32 << width) - 1;

    // number the minterms, names[0] on the lowest bit
    let mut ones: BTreeSet<u32> = BTreeSet::new();
    for minterm in minterms {
        let mut bits = 0;
        for (position, name) in names.iter().enumerate() {
            let level = minterm.get(name).with_context(|| format!("a minterm has no level for {name}"))?;
            if *level {
                bits |= 1 << position;
            }
        }
        ones.insert(bits);
    }
    if ones.is_empty() {
        return Ok("0".to_string());
    }
    if ones.len() as u64 == 1u64 << width {
        return Ok("1".to_string());
    }

    // find the prime implicants as (bits, care) pairs
    let mut primes: BTreeSet<(u32, u32)> = BTreeSet::new();
    let mut current: BTreeSet<(u32, u32)> = ones.iter().map(|bits| (*bits, full)).collect();
    while !current.is_empty() {
        let mut merged = BTreeSet::new();
        let mut used = BTreeSet::new();
        for &(bits, care) in &current {
            for &(other_bits, other_care) in current.range((bits, care)..) {
                let difference = bits ^ other_bits;
                if care == other_care && difference.count_ones() == 1 {
                    merged.insert((bits & !difference, care & !difference));
                    used.insert((bits, care));
                    used.insert((other_bits, other_care));
                }
            }
        }
        primes.extend(current.difference(&used));
        current = merged;
    }

    // cover the minterms: essential primes first, then the prime that covers most
    let covers = |(bits, care): (u32, u32), minterm: u32| minterm & care == bits;
    let mut chosen: Vec<(u32, u32)> = Vec::new();
    let mut open = ones.clone();
    for &minterm in &ones {
        let mut covering = primes.iter().filter(|prime| covers(**prime, minterm));
        if let (Some(prime), None) = (covering.next(), covering.next())
            && !chosen.contains(prime)
        {
            chosen.push(*prime);
        }
    }
    open.retain(|minterm| !chosen.iter().any(|prime| covers(*prime, *minterm)));
    while !open.is_empty() {
        let best = primes
            .iter()
            .filter(|prime| !chosen.contains(prime))
            .max_by_key(|prime| {
                let count = open.iter().filter(|minterm| covers(**prime, **minterm)).count();
                (count, std::cmp::Reverse(prime.1.count_ones()))
            })
            .copied()
            .context("the primes do not cover every minterm")?;
        chosen.push(best);
        open.retain(|minterm| !covers(best, *minterm));
    }

    // order the terms by their literals in the order of names, negated first, absent last
    let rank = |(bits, care): (u32, u32)| -> Vec<u8> {
        (0..width).map(|position| if care >> position & 1 == 0 { 2 } else { (bits >> position & 1) as u8 }).collect()
    };
    chosen.sort_by_key(|prime| rank(*prime));
    let terms: Vec<String> = chosen
        .iter()
        .map(|&(bits, care)| {
            let literals: Vec<String> = (0..width)
                .filter(|position| care >> position & 1 == 1)
                .map(|position| {
                    let sign = if bits >> position & 1 == 1 { "" } else { "!" };
                    format!("{sign}{}", names[position])
                })
                .collect();
            literals.join("&")
        })
        .collect();
    Ok(terms.join(" | "))
}

// a sum of products in Liberty syntax, as an SDF condition
pub fn sdf_cond(sop_text: &str) -> Result<String> {
    let expr = parse(sop_text)?;
    let mut terms = Vec::new();
    flatten_or(&expr, &mut terms);
    if let [Expr::Constant(level)] = terms.as_slice() {
        return Ok(if *level { "1'b1" } else { "1'b0" }.to_string());
    }

    let several = terms.len() > 1;
    let mut written = Vec::new();
    for term in terms {
        let mut factors = Vec::new();
        flatten_and(term, &mut factors);
        let literals = factors
            .iter()
            .map(|factor| match factor {
                Expr::Name(name) => Ok(format!("{name} == 1'b1")),
                Expr::Not(inner) => match inner.as_ref() {
                    Expr::Name(name) => Ok(format!("{name} == 1'b0")),
                    _ => Err(anyhow!("\"{sop_text}\" is not a sum of products")),
                },
                _ => Err(anyhow!("\"{sop_text}\" is not a sum of products")),
            })
            .collect::<Result<Vec<_>>>()?;
        let joined = literals.join(" && ");
        written.push(if several && literals.len() > 1 { format!("({joined})") } else { joined });
    }
    Ok(written.join(" || "))
}

fn flatten_or<'a>(expr: &'a Expr, terms: &mut Vec<&'a Expr>) {
    match expr {
        Expr::Or(left, right) => {
            flatten_or(left, terms);
            flatten_or(right, terms);
        }
        _ => terms.push(expr),
    }
}

fn flatten_and<'a>(expr: &'a Expr, factors: &mut Vec<&'a Expr>) {
    match expr {
        Expr::And(left, right) => {
            flatten_and(left, factors);
            flatten_and(right, factors);
        }
        _ => factors.push(expr),
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    fn levels(pairs: &[(&str, bool)]) -> BTreeMap<String, bool> {
        pairs.iter().map(|(name, level)| (name.to_string(), *level)).collect()
    }

    fn strings(names: &[&str]) -> Vec<String> {
        names.iter().map(|name| name.to_string()).collect()
    }

    // every assignment of names, names[0] on the lowest bit
    fn assignments(names: &[&str]) -> Vec<BTreeMap<String, bool>> {
        (0..1u32 << names.len())
            .map(|bits| {
                names.iter().enumerate().map(|(position, name)| (name.to_string(), bits >> position & 1 == 1)).collect()
            })
            .collect()
    }

    #[test]
    fn the_a2bb2oi_function_on_every_input() {
        let expr = parse("(A1_N&!B1) | (A1_N&!B2) | (A2_N&!B1) | (A2_N&!B2)").unwrap();
        assert_eq!(expr.names(), strings(&["A1_N", "A2_N", "B1", "B2"]).into_iter().collect());
        for inputs in assignments(&["A1_N", "A2_N", "B1", "B2"]) {
            let expected = (inputs["A1_N"] | inputs["A2_N"]) & !(inputs["B1"] & inputs["B2"]);
            assert_eq!(expr.eval(&inputs).unwrap(), expected, "{inputs:?}");
        }
    }

    #[test]
    fn precedence() {
        // NOT over AND over XOR over OR
        let expr = parse("A | B ^ C & !D").unwrap();
        for inputs in assignments(&["A", "B", "C", "D"]) {
            let expected = inputs["A"] | (inputs["B"] ^ (inputs["C"] & !inputs["D"]));
            assert_eq!(expr.eval(&inputs).unwrap(), expected, "{inputs:?}");
        }
        let expr = parse("A ^ B | C").unwrap();
        let inputs = levels(&[("A", true), ("B", true), ("C", true)]);
        assert!(expr.eval(&inputs).unwrap());
    }

    #[test]
    fn other_operator_forms() {
        let forms = ["(A*B)'+C", "!(A&B) | C", "(A B)' + C", "!(A & B)+C"];
        for form in forms {
            let expr = parse(form).unwrap();
            for inputs in assignments(&["A", "B", "C"]) {
                assert_eq!(
                    expr.eval(&inputs).unwrap(),
                    !(inputs["A"] & inputs["B"]) | inputs["C"],
                    "{form} {inputs:?}"
                );
            }
        }
        let expr = parse("A' B'").unwrap();
        assert!(expr.eval(&levels(&[("A", false), ("B", false)])).unwrap());
        assert!(!expr.eval(&levels(&[("A", false), ("B", true)])).unwrap());
        assert_eq!(parse("D[1] & 1").unwrap().names(), strings(&["D[1]"]).into_iter().collect());
        assert!(!parse("0").unwrap().eval(&BTreeMap::new()).unwrap());
    }

    #[test]
    fn garbled_functions_fail() {
        for text in ["A &| B", "(A", "A)", "", "A & ", "!", "A ^^ B", "2A"] {
            assert!(parse(text).is_err(), "{text}");
        }
    }

    #[test]
    fn an_unknown_name_fails() {
        let expr = parse("A & B").unwrap();
        let error = expr.eval(&levels(&[("A", false)])).unwrap_err();
        assert!(error.to_string().contains('B'), "{error}");
    }

    #[test]
    fn sop_of_the_a2bb2oi_side_states() {
        let names = strings(&["A2_N", "B1", "B2"]);
        let minterms: Vec<_> = assignments(&["A2_N", "B1", "B2"])
            .into_iter()
            .filter(|inputs| !inputs["A2_N"] & !(inputs["B1"] & inputs["B2"]))
            .collect();
        assert_eq!(sop(&minterms, &names).unwrap(), "!A2_N&!B1 | !A2_N&!B2");
        let mut reversed = minterms.clone();
        reversed.reverse();
        assert_eq!(sop(&reversed, &names).unwrap(), "!A2_N&!B1 | !A2_N&!B2");
    }

    #[test]
    fn sop_of_a_minterm_without_a_level_fails() {
        let error = sop(&[levels(&[("A", true)])], &strings(&["A", "B"])).unwrap_err().to_string();
        assert!(error.contains("B"), "{error}");
    }

    #[test]
    fn sop_of_all_and_of_none() {
        let names = strings(&["A", "B"]);
        assert_eq!(sop(&assignments(&["A", "B"]), &names).unwrap(), "1");
        assert_eq!(sop(&[], &names).unwrap(), "0");
        assert_eq!(sop(&[levels(&[("A", true), ("B", false)])], &names).unwrap(), "A&!B");
        let single: Vec<_> = assignments(&["A", "B"]).into_iter().filter(|inputs| inputs["B"]).collect();
        assert_eq!(sop(&single, &names).unwrap(), "B");
    }

    #[test]
    fn sop_matches_the_function_it_covers() {
        let names = ["S0", "S1", "A0", "A1", "A2"];
        let function = parse("(!S0&!S1&A0) | (S0&!S1&A1) | (S1&A2)").unwrap();
        let minterms: Vec<_> =
            assignments(&names).into_iter().filter(|inputs| function.eval(inputs).unwrap()).collect();
        let text = sop(&minterms, &strings(&names)).unwrap();
        let rebuilt = parse(&text).unwrap();
        for inputs in assignments(&names) {
            assert_eq!(rebuilt.eval(&inputs).unwrap(), function.eval(&inputs).unwrap(), "{text} {inputs:?}");
        }
        assert_eq!(text.matches('|').count(), 2, "{text}");
    }

    #[test]
    fn sdf_conditions() {
        assert_eq!(
            sdf_cond("!A2_N&!B1 | !A2_N&!B2").unwrap(),
            "(A2_N == 1'b0 && B1 == 1'b0) || (A2_N == 1'b0 && B2 == 1'b0)"
        );
        assert_eq!(sdf_cond("B").unwrap(), "B == 1'b1");
        assert_eq!(sdf_cond("RESET_B&!SCE").unwrap(), "RESET_B == 1'b1 && SCE == 1'b0");
        assert_eq!(sdf_cond("A | !B").unwrap(), "A == 1'b1 || B == 1'b0");
        assert_eq!(sdf_cond("1").unwrap(), "1'b1");
        assert_eq!(sdf_cond("0").unwrap(), "1'b0");
        assert!(sdf_cond("!(A&B)").is_err());
        assert!(sdf_cond("A ^ B").is_err());
        assert!(sdf_cond("A &").is_err());
    }
}
