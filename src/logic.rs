use std::collections::BTreeMap;

/// A boolean function as cell.toml writes it: names, !, &, | and parentheses.
#[derive(Debug, Clone, PartialEq)]
pub enum Expr {
    Pin(String),
    Not(Box<Expr>),
    And(Box<Expr>, Box<Expr>),
    Or(Box<Expr>, Box<Expr>),
}

impl Expr {
    pub fn parse(text: &str) -> Result<Expr, String> {
        let tokens = tokenize(text)?;
        let mut parser = Parser { tokens: &tokens, at: 0 };
        let expr = parser.or()?;
        if parser.at != tokens.len() {
            return Err(format!("function '{text}': unexpected '{}'", tokens[parser.at]));
        }
        Ok(expr)
    }

    pub fn eval(&self, values: &BTreeMap<String, bool>) -> Result<bool, String> {
        Ok(match self {
            Expr::Pin(name) => *values.get(name).ok_or_else(|| format!("function names pin {name}, which has no value"))?,
            Expr::Not(inner) => !inner.eval(values)?,
            Expr::And(left, right) => left.eval(values)? && right.eval(values)?,
            Expr::Or(left, right) => left.eval(values)? || right.eval(values)?,
        })
    }

    pub fn pins(&self) -> Vec<String> {
        let mut pins = Vec::new();
        self.collect(&mut pins);
        pins
    }

    fn collect(&self, pins: &mut Vec<String>) {
        match self {
            Expr::Pin(name) => {
                if !pins.contains(name) {
                    pins.push(name.clone());
                }
            }
            Expr::Not(inner) => inner.collect(pins),
            Expr::And(left, right) | Expr::Or(left, right) => {
                left.collect(pins);
                right.collect(pins);
            }
        }
    }
}

fn tokenize(text: &str) -> Result<Vec<String>, String> {
    let mut tokens = Vec::new();
    let mut chars = text.chars().peekable();
    while let Some(&c) = chars.peek() {
        if c.is_whitespace() {
            chars.next();
        } else if "!&|()".contains(c) {
            tokens.push(c.to_string());
            chars.next();
        } else if c.is_ascii_alphanumeric() || c == '_' {
            let mut name = String::new();
            while let Some(&c) = chars.peek() {
                if !(c.is_ascii_alphanumeric() || c == '_') {
                    break;
                }
                name.push(c);
                chars.next();
            }
            tokens.push(name);
        } else {
            return Err(format!("function '{text}': unexpected character '{c}'"));
        }
    }
    Ok(tokens)
}

struct Parser<'a> {
    tokens: &'a [String],
    at: usize,
}

impl Parser<'_> {
    fn peek(&self) -> Option<&str> {
        self.tokens.get(self.at).map(String::as_str)
    }

    fn or(&mut self) -> Result<Expr, String> {
        let mut left = self.and()?;
        while self.peek() == Some("|") {
            self.at += 1;
            left = Expr::Or(Box::new(left), Box::new(self.and()?));
        }
        Ok(left)
    }

    fn and(&mut self) -> Result<Expr, String> {
        let mut left = self.unary()?;
        while self.peek() == Some("&") {
            self.at += 1;
            left = Expr::And(Box::new(left), Box::new(self.unary()?));
        }
        Ok(left)
    }

    fn unary(&mut self) -> Result<Expr, String> {
        match self.peek().map(str::to_string).as_deref() {
            Some("!") => {
                self.at += 1;
                Ok(Expr::Not(Box::new(self.unary()?)))
            }
            Some("(") => {
                self.at += 1;
                let inner = self.or()?;
                if self.peek() != Some(")") {
                    return Err("function: a parenthesis is not closed".into());
                }
                self.at += 1;
                Ok(inner)
            }
            Some(token) if token.chars().all(|c| c.is_ascii_alphanumeric() || c == '_') => {
                self.at += 1;
                Ok(Expr::Pin(token.to_string()))
            }
            Some(token) => Err(format!("function: unexpected '{token}'")),
            None => Err("function: ends where a pin or '(' is expected".into()),
        }
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    fn values(pairs: &[(&str, bool)]) -> BTreeMap<String, bool> {
        pairs.iter().map(|(name, value)| (name.to_string(), *value)).collect()
    }

    #[test]
    fn or4_evaluates_only_with_clock_high() {
        let f = Expr::parse("CLK & (A | B | C | D)").unwrap();
        assert_eq!(f.pins(), ["CLK", "A", "B", "C", "D"]);
        let low = values(&[("CLK", false), ("A", true), ("B", false), ("C", false), ("D", false)]);
        assert!(!f.eval(&low).unwrap());
        let high = values(&[("CLK", true), ("A", false), ("B", false), ("C", false), ("D", true)]);
        assert!(f.eval(&high).unwrap());
    }

    #[test]
    fn and_binds_tighter_than_or() {
        let f = Expr::parse("CLK & (A1 & A2 | B1 & B2)").unwrap();
        let half = values(&[("CLK", true), ("A1", true), ("A2", false), ("B1", true), ("B2", true)]);
        assert!(f.eval(&half).unwrap());
        let neither = values(&[("CLK", true), ("A1", true), ("A2", false), ("B1", true), ("B2", false)]);
        assert!(!f.eval(&neither).unwrap());
    }

    #[test]
    fn garbled_functions_are_refused() {
        assert!(Expr::parse("CLK & (A | B").is_err());
        assert!(Expr::parse("CLK & + A").is_err());
        assert!(Expr::parse("CLK A").is_err());
        assert!(Expr::parse("").is_err());
    }
}
