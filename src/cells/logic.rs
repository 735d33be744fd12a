use anyhow::{bail, Context, Result};

use super::{Arc, DefaultArc, Sense, MAX_INPUTS};

/// A product term: `value` on the bits not in `free`.
#[derive(Clone, Copy, Debug, PartialEq, Eq, PartialOrd, Ord)]
struct Implicant {
    value: u32,
    free: u32,
}

impl Implicant {
    fn covers(self, row: u32) -> bool {
        row & !self.free == self.value
    }

    fn literals(self, inputs: usize) -> u32 {
        inputs as u32 - self.free.count_ones()
    }

    /// literals as (input index, negated), in input order
    fn key(self, inputs: usize) -> Vec<(usize, bool)> {
        (0..inputs).filter(|k| self.free & (1 << k) == 0).map(|k| (k, self.value & (1 << k) == 0)).collect()
    }
}

fn prime_implicants(inputs: usize, ones: &[u32]) -> Vec<Implicant> {
    let mut current: Vec<Implicant> = ones.iter().map(|&value| Implicant { value, free: 0 }).collect();
    let mut primes = Vec::new();
    while !current.is_empty() {
        let mut merged = vec![false; current.len()];
        let mut next = Vec::new();
        for i in 0..current.len() {
            for j in i + 1..current.len() {
                let (a, b) = (current[i], current[j]);
                let differ = a.value ^ b.value;
                if a.free == b.free && differ.count_ones() == 1 {
                    merged[i] = true;
                    merged[j] = true;
                    next.push(Implicant { value: a.value & !differ, free: a.free | differ });
                }
            }
        }
        for (implicant, used) in current.iter().zip(&merged) {
            if !used {
                primes.push(*implicant);
            }
        }
        next.sort();
        next.dedup();
        current = next;
    }
    debug_assert!(primes.iter().all(|p| p.value >> inputs == 0));
    primes.sort_by_key(|p| p.key(inputs));
    primes
}

/// Smallest cover of `ones` by `primes`: fewest terms, then fewest literals, then
/// the first in prime order. Covers are tried in order of size after the essential primes.
fn exact_cover(inputs: usize, ones: &[u32], primes: &[Implicant]) -> Vec<Implicant> {
    // essential primes first
    let mut chosen: Vec<Implicant> = Vec::new();
    for &row in ones {
        let covering: Vec<&Implicant> = primes.iter().filter(|p| p.covers(row)).collect();
        if covering.len() == 1 && !chosen.contains(covering[0]) {
            chosen.push(*covering[0]);
        }
    }
    let left: Vec<u32> = ones.iter().copied().filter(|&row| !chosen.iter().any(|p| p.covers(row))).collect();
    let candidates: Vec<Implicant> =
        primes.iter().copied().filter(|p| !chosen.contains(p) && left.iter().any(|&row| p.covers(row))).collect();

    let mut best: Option<(u32, Vec<Implicant>)> = None;
    for size in 0..=candidates.len() {
        let mut picks: Vec<usize> = (0..size).collect();
        loop {
            let set: Vec<Implicant> = picks.iter().map(|&i| candidates[i]).collect();
            if left.iter().all(|&row| set.iter().any(|p| p.covers(row))) {
                let literals = set.iter().map(|p| p.literals(inputs)).sum();
                if best.as_ref().is_none_or(|(b, _)| literals < *b) {
                    best = Some((literals, set));
                }
            }
            if !next_combination(&mut picks, candidates.len()) {
                break;
            }
        }
        if best.is_some() {
            break;
        }
    }
    chosen.extend(best.expect("the primes cover every row").1);
    chosen.sort_by_key(|p| p.key(inputs));
    chosen
}

fn next_combination(picks: &mut [usize], n: usize) -> bool {
    let k = picks.len();
    for i in (0..k).rev() {
        if picks[i] < n - k + i {
            picks[i] += 1;
            for j in i + 1..k {
                picks[j] = picks[j - 1] + 1;
            }
            return true;
        }
    }
    false
}

/// Minimal sum of products of a truth table in Liberty syntax.
pub fn minimal_sop(inputs: &[String], table: &[bool]) -> Result<String> {
    if inputs.len() > MAX_INPUTS {
        bail!("{} inputs ({}); the cover handles at most {}", inputs.len(), inputs.join(", "), MAX_INPUTS);
    }
    if table.len() != 1 << inputs.len() {
        bail!("a truth table over {} inputs has {} rows, not {}", inputs.len(), 1 << inputs.len(), table.len());
    }
    let ones: Vec<u32> = (0..table.len() as u32).filter(|&row| table[row as usize]).collect();
    if ones.is_empty() {
        return Ok("0".to_string());
    }
    if ones.len() == table.len() {
        return Ok("1".to_string());
    }
    let primes = prime_implicants(inputs.len(), &ones);
    let cover = exact_cover(inputs.len(), &ones, &primes);
    let terms: Vec<String> = cover
        .iter()
        .map(|p| {
            p.key(inputs.len())
                .iter()
                .map(|&(k, negated)| format!("{}{}", if negated { "!" } else { "" }, inputs[k]))
                .collect::<Vec<_>>()
                .join("&")
        })
        .collect();
    Ok(terms.join("|"))
}

/// Simulated arcs of one output, one per input and sensitising side state, and the
/// default arc of each input that has one. DefaultArc::arcs index the returned arcs.
pub fn find_arcs(inputs: &[String], output: &str, table: &[bool]) -> (Vec<Arc>, Vec<DefaultArc>) {
    assert_eq!(table.len(), 1 << inputs.len(), "truth table of {} has the wrong size", output);
    let mut arcs = Vec::new();
    let mut defaults = Vec::new();
    for (k, input) in inputs.iter().enumerate() {
        let bit = 1usize << k;
        let mut indices = Vec::new();
        for row in (0..table.len()).filter(|row| row & bit == 0) {
            let (low, high) = (table[row], table[row | bit]);
            if low == high {
                continue;
            }
            let side = inputs
                .iter()
                .enumerate()
                .filter(|&(j, _)| j != k)
                .map(|(j, name)| (name.clone(), row & (1 << j) != 0))
                .collect();
            let sense = if high { Sense::PositiveUnate } else { Sense::NegativeUnate };
            indices.push(arcs.len());
            arcs.push(Arc { input: input.clone(), output: output.to_string(), side, sense });
        }
        let Some(&first) = indices.first() else { continue };
        let sense = arcs[first].sense;
        let sense = if indices.iter().all(|&i| arcs[i].sense == sense) { sense } else { Sense::NonUnate };
        defaults.push(DefaultArc { input: input.clone(), output: output.to_string(), sense, arcs: indices });
    }
    (arcs, defaults)
}

/// Checks that toggling the arc's input at its side state toggles its output in the
/// truth table, in the arc's sense.
pub fn check_arc(inputs: &[String], table: &[bool], arc: &Arc) -> Result<()> {
    if table.len() != 1 << inputs.len() {
        bail!("the truth table of {} has {} rows for {} inputs", arc.output, table.len(), inputs.len());
    }
    let k = inputs.iter().position(|name| *name == arc.input).with_context(|| format!("{} is not an input", arc.input))?;
    if arc.side.len() + 1 != inputs.len() {
        bail!("arc {}->{}: the side state names {} of the {} other inputs", arc.input, arc.output, arc.side.len(), inputs.len() - 1);
    }
    let mut row = 0;
    for (pin, level) in &arc.side {
        let j = inputs.iter().position(|name| name == pin).with_context(|| format!("side state names {}, not an input", pin))?;
        if j == k {
            bail!("arc {}->{}: the side state holds the switching input", arc.input, arc.output);
        }
        if *level {
            row |= 1 << j;
        }
    }
    let (low, high) = (table[row], table[row | 1 << k]);
    if low == high {
        bail!("arc {}->{} when {}: toggling {} leaves {} at {}", arc.input, arc.output, arc.when(), arc.input, arc.output, u8::from(low));
    }
    let sense = if high { Sense::PositiveUnate } else { Sense::NegativeUnate };
    if sense != arc.sense {
        bail!("arc {}->{} when {} is {}, the truth table gives {}", arc.input, arc.output, arc.when(), arc.sense.liberty(), sense.liberty());
    }
    Ok(())
}

/// Simulated and default arcs of every output, each arc checked against its table.
/// An input that toggles no output fails: the cell's function leaves it unused.
pub fn cell_arcs(inputs: &[String], truth: &[(String, Vec<bool>)]) -> Result<(Vec<Arc>, Vec<DefaultArc>)> {
    let mut arcs = Vec::new();
    let mut default_arcs = Vec::new();
    for (output, table) in truth {
        if table.len() != 1 << inputs.len() {
            bail!("the truth table of {} has {} rows for {} inputs", output, table.len(), inputs.len());
        }
        let (found, defaults) = find_arcs(inputs, output, table);
        for arc in &found {
            check_arc(inputs, table, arc)?;
        }
        let offset = arcs.len();
        arcs.extend(found);
        default_arcs.extend(defaults.into_iter().map(|mut default| {
            default.arcs.iter_mut().for_each(|i| *i += offset);
            default
        }));
    }
    for input in inputs {
        if !arcs.iter().any(|arc| &arc.input == input) {
            bail!("input {} changes no output in the simulated truth table", input);
        }
    }
    Ok((arcs, default_arcs))
}

/// Output of a Liberty `function` for every combination of `inputs`; bit k of the index is input k.
pub fn truth_table(function: &str, inputs: &[String]) -> Result<Vec<bool>> {
    if inputs.len() > 16 {
        bail!("{} inputs are more than a truth table is built for", inputs.len());
    }
    for (index, input) in inputs.iter().enumerate() {
        if inputs[..index].contains(input) {
            bail!("input {} is named twice", input);
        }
    }
    let mut parser = FunctionParser { tokens: function_tokens(function)?, position: 0, inputs };
    let expression = parser.or()?;
    if let Some(token) = parser.tokens.get(parser.position) {
        bail!("unexpected '{}'", token);
    }
    Ok((0..1usize << inputs.len()).map(|bits| expression.value(bits)).collect())
}

#[derive(Debug)]
enum Expression {
    Input(usize),
    Constant(bool),
    Not(Box<Expression>),
    And(Box<Expression>, Box<Expression>),
    Or(Box<Expression>, Box<Expression>),
    Xor(Box<Expression>, Box<Expression>),
}

impl Expression {
    fn value(&self, bits: usize) -> bool {
        match self {
            Expression::Input(index) => bits >> index & 1 == 1,
            Expression::Constant(value) => *value,
            Expression::Not(inner) => !inner.value(bits),
            Expression::And(left, right) => left.value(bits) && right.value(bits),
            Expression::Or(left, right) => left.value(bits) || right.value(bits),
            Expression::Xor(left, right) => left.value(bits) != right.value(bits),
        }
    }
}

fn function_tokens(function: &str) -> Result<Vec<String>> {
    let mut tokens = Vec::new();
    let mut name = String::new();
    for c in function.chars() {
        if c.is_ascii_alphanumeric() || "_[]".contains(c) {
            name.push(c);
            continue;
        }
        if !name.is_empty() {
            tokens.push(std::mem::take(&mut name));
        }
        if "!'&*|+^()".contains(c) {
            tokens.push(c.to_string());
        } else if !c.is_whitespace() {
            bail!("'{}' is not a Liberty operator", c);
        }
    }
    if !name.is_empty() {
        tokens.push(name);
    }
    if tokens.is_empty() {
        bail!("the function is empty");
    }
    Ok(tokens)
}

/// Liberty precedence, tightest first: negation, xor, and (also by juxtaposition), or.
struct FunctionParser<'a> {
    tokens: Vec<String>,
    position: usize,
    inputs: &'a [String],
}

impl FunctionParser<'_> {
    fn peek(&self) -> Option<&str> {
        self.tokens.get(self.position).map(String::as_str)
    }

    fn or(&mut self) -> Result<Expression> {
        let mut left = self.and()?;
        while matches!(self.peek(), Some("|") | Some("+")) {
            self.position += 1;
            left = Expression::Or(Box::new(left), Box::new(self.and()?));
        }
        Ok(left)
    }

    fn and(&mut self) -> Result<Expression> {
        let mut left = self.xor()?;
        loop {
            match self.peek() {
                Some("&") | Some("*") => self.position += 1,
                // juxtaposed operands
                Some(token) if !"'&*|+^)".contains(token) => {}
                _ => return Ok(left),
            }
            left = Expression::And(Box::new(left), Box::new(self.xor()?));
        }
    }

    fn xor(&mut self) -> Result<Expression> {
        let mut left = self.unary()?;
        while self.peek() == Some("^") {
            self.position += 1;
            left = Expression::Xor(Box::new(left), Box::new(self.unary()?));
        }
        Ok(left)
    }

    fn unary(&mut self) -> Result<Expression> {
        if self.peek() == Some("!") {
            self.position += 1;
            return Ok(Expression::Not(Box::new(self.unary()?)));
        }
        let mut operand = self.operand()?;
        while self.peek() == Some("'") {
            self.position += 1;
            operand = Expression::Not(Box::new(operand));
        }
        Ok(operand)
    }

    fn operand(&mut self) -> Result<Expression> {
        let token = self.peek().context("the function ends where an operand is due")?.to_string();
        self.position += 1;
        match token.as_str() {
            "(" => {
                let inner = self.or()?;
                if self.peek() != Some(")") {
                    bail!("a parenthesis is not closed");
                }
                self.position += 1;
                Ok(inner)
            }
            "0" => Ok(Expression::Constant(false)),
            "1" => Ok(Expression::Constant(true)),
            _ => match self.inputs.iter().position(|input| *input == token) {
                Some(index) => Ok(Expression::Input(index)),
                None if token.len() == 1 && "'&*|+^)".contains(token.as_str()) => bail!("'{}' where an operand is due", token),
                None => bail!("{} is not an input pin", token),
            },
        }
    }
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::cells::testing::{a22oi, inv, mux2, names, nor2, o21ai, table, xor2};

    /// Evaluates a sum of products as minimal_sop writes it.
    fn evaluate(sop: &str, inputs: &[String], row: usize) -> bool {
        match sop {
            "0" => return false,
            "1" => return true,
            _ => {}
        }
        sop.split('|').any(|term| {
            term.split('&').all(|literal| {
                let (negated, name) = match literal.strip_prefix('!') {
                    Some(name) => (true, name),
                    None => (false, literal),
                };
                let k = inputs.iter().position(|n| n == name).unwrap();
                (row >> k & 1 == 1) != negated
            })
        })
    }

    fn function_table(function: &str, inputs: &[&str]) -> Result<Vec<bool>> {
        truth_table(function, &names(inputs))
    }

    #[test]
    fn sums_of_products() {
        assert_eq!(minimal_sop(&names(&["A"]), &inv()).unwrap(), "!A");
        assert_eq!(minimal_sop(&names(&["A", "B"]), &nor2()).unwrap(), "!A&!B");
        assert_eq!(minimal_sop(&names(&["A", "B"]), &xor2()).unwrap(), "A&!B|!A&B");
        assert_eq!(
            minimal_sop(&names(&["A1", "A2", "B1", "B2"]), &a22oi()).unwrap(),
            "!A1&!B1|!A1&!B2|!A2&!B1|!A2&!B2"
        );
        assert_eq!(minimal_sop(&names(&["A0", "A1", "S"]), &mux2()).unwrap(), "A0&!S|A1&S");
        assert_eq!(minimal_sop(&names(&["A1", "A2", "B1"]), &o21ai()).unwrap(), "!A1&!A2|!B1");
        assert_eq!(minimal_sop(&names(&["A", "B"]), &[false; 4]).unwrap(), "0");
        assert_eq!(minimal_sop(&names(&["A", "B"]), &[true; 4]).unwrap(), "1");
        assert_eq!(minimal_sop(&[], &[true]).unwrap(), "1");
    }

    #[test]
    fn cyclic_cover_is_minimal() {
        // minterms 0, 1, 2, 5, 6, 7 of three inputs: six primes, no essential one, two terms too few
        let table: Vec<bool> = (0..8).map(|row| [0, 1, 2, 5, 6, 7].contains(&row)).collect();
        let inputs = names(&["A", "B", "C"]);
        let sop = minimal_sop(&inputs, &table).unwrap();
        assert_eq!(sop.split('|').count(), 3, "{}", sop);
        assert_eq!(sop.matches('&').count(), 3, "{}", sop);
        for (row, &level) in table.iter().enumerate() {
            assert_eq!(evaluate(&sop, &inputs, row), level, "{} row {}", sop, row);
        }
    }

    #[test]
    fn sums_of_products_reproduce_their_tables() {
        // fixed-seed tables over four and five inputs
        let mut seed: u64 = 0x5eed;
        for inputs in [4, 5] {
            let names = names(&["A", "B", "C", "D", "E"][..inputs]);
            for _ in 0..40 {
                let table: Vec<bool> = (0..1 << inputs)
                    .map(|_| {
                        seed = seed.wrapping_mul(6364136223846793005).wrapping_add(1442695040888963407);
                        seed >> 62 == 0
                    })
                    .collect();
                let sop = minimal_sop(&names, &table).unwrap();
                for (row, &level) in table.iter().enumerate() {
                    assert_eq!(evaluate(&sop, &names, row), level, "{} row {}", sop, row);
                }
            }
        }
    }

    #[test]
    fn bad_tables_fail() {
        assert!(minimal_sop(&names(&["A", "B"]), &[true, false, false]).is_err());
        let six = names(&["A", "B", "C", "D", "E", "F"]);
        assert!(minimal_sop(&six, &[false; 64]).is_err());
    }

    #[test]
    fn arc_counts_of_the_sample() {
        let cases: [(&[&str], Vec<bool>, usize, usize); 6] = [
            (&["A"], inv(), 1, 1),
            (&["A", "B"], nor2(), 2, 2),
            (&["A1", "A2", "B1"], o21ai(), 5, 3),
            (&["A", "B"], xor2(), 4, 2),
            (&["A1", "A2", "B1", "B2"], a22oi(), 12, 4),
            (&["A0", "A1", "S"], mux2(), 6, 3),
        ];
        for (inputs, table, arcs, defaults) in cases {
            let (found, default_arcs) = find_arcs(&names(inputs), "Y", &table);
            assert_eq!((found.len(), default_arcs.len()), (arcs, defaults), "{:?}", inputs);
            let listed: usize = default_arcs.iter().map(|d| d.arcs.len()).sum();
            assert_eq!(listed, arcs);
        }
    }

    #[test]
    fn arc_senses() {
        let (arcs, defaults) = find_arcs(&names(&["A", "B"]), "X", &xor2());
        assert!(defaults.iter().all(|d| d.sense == Sense::NonUnate));
        assert_eq!(arcs[0].side, [("B".to_string(), false)]);
        assert_eq!(arcs[0].sense, Sense::PositiveUnate);
        assert_eq!(arcs[1].side, [("B".to_string(), true)]);
        assert_eq!(arcs[1].sense, Sense::NegativeUnate);
        assert_eq!(defaults[1].arcs, [2, 3]);

        let (arcs, defaults) = find_arcs(&names(&["A", "B"]), "Y", &nor2());
        assert_eq!(arcs[1].input, "B");
        assert_eq!(arcs[1].side, [("A".to_string(), false)]);
        assert!(arcs.iter().all(|a| a.sense == Sense::NegativeUnate));
        assert!(defaults.iter().all(|d| d.sense == Sense::NegativeUnate));

        let (arcs, defaults) = find_arcs(&names(&["A0", "A1", "S"]), "X", &mux2());
        let senses: Vec<Sense> = defaults.iter().map(|d| d.sense).collect();
        assert_eq!(senses, [Sense::PositiveUnate, Sense::PositiveUnate, Sense::NonUnate]);
        let select: Vec<&Arc> = arcs.iter().filter(|a| a.input == "S").collect();
        assert_eq!(select[0].side, [("A0".to_string(), true), ("A1".to_string(), false)]);
        assert_eq!(select[0].sense, Sense::NegativeUnate);
        assert_eq!(select[1].sense, Sense::PositiveUnate);

        let (arcs, _) = find_arcs(&names(&["A1", "A2", "B1", "B2"]), "Y", &a22oi());
        assert!(arcs.iter().all(|a| a.sense == Sense::NegativeUnate));
        assert_eq!(arcs.iter().filter(|a| a.input == "B2").count(), 3);
    }

    #[test]
    fn input_without_effect_has_no_arc() {
        let (arcs, defaults) = find_arcs(&names(&["A", "B"]), "Y", &table(2, |x| !x[0]));
        assert_eq!(arcs.len(), 2);
        assert_eq!(defaults.len(), 1);
        assert_eq!(defaults[0].input, "A");
    }

    fn conditions(inputs: &[&str], table: &[bool], input: &str) -> Vec<(String, String)> {
        let (arcs, _) = find_arcs(&names(inputs), "Y", table);
        arcs.iter().filter(|arc| arc.input == input).map(|arc| (arc.when(), arc.sdf_cond())).collect()
    }

    #[test]
    fn when_and_sdf_cond_of_o21ai_1() {
        // Y = !((A1 | A2) & B1): B1 switches Y whenever A1 | A2
        assert_eq!(
            conditions(&["A1", "A2", "B1"], &o21ai(), "B1"),
            [
                ("A1&!A2".to_string(), "(A1 == 1'b1 && A2 == 1'b0)".to_string()),
                ("!A1&A2".to_string(), "(A1 == 1'b0 && A2 == 1'b1)".to_string()),
                ("A1&A2".to_string(), "(A1 == 1'b1 && A2 == 1'b1)".to_string()),
            ]
        );
        // A1 switches Y only with A2 low and B1 high
        assert_eq!(conditions(&["A1", "A2", "B1"], &o21ai(), "A1"), [("!A2&B1".to_string(), "(A2 == 1'b0 && B1 == 1'b1)".to_string())]);
    }

    #[test]
    fn when_and_sdf_cond_of_a22oi_1() {
        // Y = !(A1 & A2 | B1 & B2): A1 switches Y with A2 high and B1 & B2 low
        assert_eq!(
            conditions(&["A1", "A2", "B1", "B2"], &a22oi(), "A1"),
            [
                ("A2&!B1&!B2".to_string(), "(A2 == 1'b1 && B1 == 1'b0 && B2 == 1'b0)".to_string()),
                ("A2&B1&!B2".to_string(), "(A2 == 1'b1 && B1 == 1'b1 && B2 == 1'b0)".to_string()),
                ("A2&!B1&B2".to_string(), "(A2 == 1'b1 && B1 == 1'b0 && B2 == 1'b1)".to_string()),
            ]
        );
        assert_eq!(
            conditions(&["A1", "A2", "B1", "B2"], &a22oi(), "B2"),
            [
                ("!A1&!A2&B1".to_string(), "(A1 == 1'b0 && A2 == 1'b0 && B1 == 1'b1)".to_string()),
                ("A1&!A2&B1".to_string(), "(A1 == 1'b1 && A2 == 1'b0 && B1 == 1'b1)".to_string()),
                ("!A1&A2&B1".to_string(), "(A1 == 1'b0 && A2 == 1'b1 && B1 == 1'b1)".to_string()),
            ]
        );
        // A2 switches Y with A1 high and B1 & B2 low
        assert_eq!(
            conditions(&["A1", "A2", "B1", "B2"], &a22oi(), "A2"),
            [
                ("A1&!B1&!B2".to_string(), "(A1 == 1'b1 && B1 == 1'b0 && B2 == 1'b0)".to_string()),
                ("A1&B1&!B2".to_string(), "(A1 == 1'b1 && B1 == 1'b1 && B2 == 1'b0)".to_string()),
                ("A1&!B1&B2".to_string(), "(A1 == 1'b1 && B1 == 1'b0 && B2 == 1'b1)".to_string()),
            ]
        );
        // B1 switches Y with B2 high and A1 & A2 low
        assert_eq!(
            conditions(&["A1", "A2", "B1", "B2"], &a22oi(), "B1"),
            [
                ("!A1&!A2&B2".to_string(), "(A1 == 1'b0 && A2 == 1'b0 && B2 == 1'b1)".to_string()),
                ("A1&!A2&B2".to_string(), "(A1 == 1'b1 && A2 == 1'b0 && B2 == 1'b1)".to_string()),
                ("!A1&A2&B2".to_string(), "(A1 == 1'b0 && A2 == 1'b1 && B2 == 1'b1)".to_string()),
            ]
        );
    }

    #[test]
    fn when_and_sdf_cond_of_xor2_1() {
        // X = A ^ B: each input switches X in both states of the other, following it
        // when the other is low and inverting it when the other is high
        let (arcs, _) = find_arcs(&names(&["A", "B"]), "X", &xor2());
        let found: Vec<(String, String, String, Sense)> =
            arcs.iter().map(|arc| (arc.input.clone(), arc.when(), arc.sdf_cond(), arc.sense)).collect();
        let by_hand = [
            ("A", "!B", "(B == 1'b0)", Sense::PositiveUnate),
            ("A", "B", "(B == 1'b1)", Sense::NegativeUnate),
            ("B", "!A", "(A == 1'b0)", Sense::PositiveUnate),
            ("B", "A", "(A == 1'b1)", Sense::NegativeUnate),
        ];
        assert_eq!(found.len(), by_hand.len());
        for (arc, (input, when, sdf_cond, sense)) in found.iter().zip(by_hand) {
            assert_eq!(arc, &(input.to_string(), when.to_string(), sdf_cond.to_string(), sense));
        }
    }

    #[test]
    fn a_side_state_that_does_not_toggle_the_output_fails() {
        let inputs = names(&["A1", "A2", "B1"]);
        let (arcs, _) = find_arcs(&inputs, "Y", &o21ai());
        for arc in &arcs {
            check_arc(&inputs, &o21ai(), arc).unwrap();
        }
        // B1 with A1 and A2 both low leaves Y high
        let mut idle = arcs.iter().find(|arc| arc.input == "B1").unwrap().clone();
        idle.side = vec![("A1".to_string(), false), ("A2".to_string(), false)];
        let error = check_arc(&inputs, &o21ai(), &idle).unwrap_err().to_string();
        assert!(error.contains("leaves Y at 1"), "{}", error);
        // the right state with the wrong sense
        let mut sense = arcs[0].clone();
        sense.sense = Sense::PositiveUnate;
        assert!(check_arc(&inputs, &o21ai(), &sense).is_err());
        // a side state that names the switching input, or misses one
        let mut own = arcs[0].clone();
        own.side[0].0 = "A1".to_string();
        assert!(check_arc(&inputs, &o21ai(), &own).is_err());
        let mut short = arcs[0].clone();
        short.side.pop();
        assert!(check_arc(&inputs, &o21ai(), &short).is_err());
        assert!(check_arc(&inputs, &o21ai()[..4], &arcs[0]).is_err());
    }

    #[test]
    fn a_function_that_leaves_an_input_unused_fails() {
        let inputs = names(&["A", "B"]);
        let error = cell_arcs(&inputs, &[("Y".to_string(), table(2, |x| !x[0]))]).unwrap_err().to_string();
        assert!(error.contains("input B changes no output"), "{}", error);
        let (arcs, defaults) = cell_arcs(&inputs, &[("Y".to_string(), nor2())]).unwrap();
        assert_eq!((arcs.len(), defaults.len()), (2, 2));
        assert!(cell_arcs(&inputs, &[("Y".to_string(), vec![true, false])]).is_err());
    }

    #[test]
    fn nor_forms_match() {
        for function in ["!A&!B", "!(A+B)", "!(A|B)", "(A' B')", "!A*!B", "(!A)&(!B)", "!(B|A)", "(A+B)'", "!A !B", " ! A & ! B "] {
            assert_eq!(function_table(function, &["A", "B"]).unwrap(), nor2(), "{}", function);
        }
        for function in ["!A|!B", "!(A&B)", "!A&B", "A&!B", "!A", "!(A^B)"] {
            assert_ne!(function_table(function, &["A", "B"]).unwrap(), nor2(), "{}", function);
        }
        assert_eq!(function_table("!A", &["A"]).unwrap(), inv());
        assert_eq!(function_table("A''", &["A"]).unwrap(), [false, true]);
        assert_eq!(function_table("!!A", &["A"]).unwrap(), [false, true]);
    }

    #[test]
    fn function_precedence() {
        // input A is bit 0 of the index, C bit 2
        assert_eq!(function_table("A+B*C", &["A", "B", "C"]).unwrap(), [false, true, false, true, false, true, true, true]);
        assert_eq!(function_table("(A+B)*C", &["A", "B", "C"]).unwrap(), [false, false, false, false, false, true, true, true]);
        // xor binds tighter than and
        assert_eq!(function_table("A B^C", &["A", "B", "C"]).unwrap(), [false, false, false, true, false, true, false, false]);
        assert_eq!(function_table("A&B^C", &["A", "B", "C"]).unwrap(), function_table("A&(B^C)", &["A", "B", "C"]).unwrap());
        assert_eq!(function_table("!A+B", &["A", "B"]).unwrap(), [true, false, true, true]);
        assert_eq!(function_table("A*1+0", &["A"]).unwrap(), [false, true]);
    }

    #[test]
    fn garbled_function_fails() {
        for function in ["", "  ", "!(A+B", "A+", "A&&B", "A+)B", "!A&!C", "A#B", "2", "A+B)", "()", "'A"] {
            assert!(function_table(function, &["A", "B"]).is_err(), "{}", function);
        }
        let error = function_table("!A&!C", &["A", "B"]).unwrap_err().to_string();
        assert!(error.contains("C is not an input pin"), "{}", error);
        assert!(function_table("!A", &["A", "A"]).is_err());
    }
}
