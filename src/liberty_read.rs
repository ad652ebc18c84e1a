use rust_decimal::Decimal;
use std::path::Path;
use std::str::FromStr;

/// One argument of a group or complex attribute, or the value of a simple attribute, with
/// its line. Quotes are removed.
#[derive(Debug, Clone, PartialEq)]
pub struct Word {
    pub text: String,
    pub line: usize,
}

/// A group such as `cell (NAME) { ... }`, with its simple attributes (`name : value ;`),
/// complex attributes (`name (args) ;`) and groups, each in file order.
#[derive(Debug, Clone, PartialEq)]
pub struct Group {
    pub kind: String,
    pub args: Vec<Word>,
    pub line: usize,
    pub simple: Vec<(String, Word)>,
    pub complex: Vec<(String, Vec<Word>)>,
    pub groups: Vec<Group>,
}

/// A read Liberty file: its name for messages, and the library group.
pub struct Liberty {
    pub file: String,
    pub library: Group,
}

/// A two-dimensional table: index_1 by rows, index_2 by columns.
#[derive(Debug, Clone, PartialEq)]
pub struct Table {
    pub index_1: Vec<Decimal>,
    pub index_2: Vec<Decimal>,
    pub values: Vec<Vec<Decimal>>,
    pub line: usize,
}

impl Group {
    /// The first argument, which names the group.
    pub fn name(&self) -> &str {
        self.args.first().map(|w| w.text.as_str()).unwrap_or("")
    }

    pub fn attribute(&self, name: &str) -> Option<&Word> {
        self.simple.iter().find(|(key, _)| key == name).map(|(_, value)| value)
    }

    pub fn complex(&self, name: &str) -> Option<&Vec<Word>> {
        self.complex.iter().find(|(key, _)| key == name).map(|(_, args)| args)
    }

    pub fn groups<'a>(&'a self, kind: &'a str) -> impl Iterator<Item = &'a Group> + 'a {
        self.groups.iter().filter(move |g| g.kind == kind)
    }
}

impl Liberty {
    pub fn read(path: &Path) -> Result<Liberty, String> {
        let text = std::fs::read_to_string(path).map_err(|e| format!("{}: {e}", path.display()))?;
        Liberty::parse(&text, &path.display().to_string())
    }

    pub fn parse(text: &str, file: &str) -> Result<Liberty, String> {
        let tokens = tokenize(text).map_err(|(line, message)| format!("{file}:{line}: {message}"))?;
        let mut parser = Parser { tokens, at: 0 };
        let mut top = parser.body(None).map_err(|(line, message)| format!("{file}:{line}: {message}"))?;
        let library = match (top.len(), top.pop()) {
            (1, Some(Statement::Group(group))) if group.kind == "library" => group,
            _ => return Err(format!("{file}: holds no single library group")),
        };
        Ok(Liberty { file: file.to_string(), library })
    }

    /// The cell group of that name.
    pub fn cell(&self, name: &str) -> Result<&Group, String> {
        let mut found = self.library.groups("cell").filter(|g| g.name() == name);
        let cell = found.next().ok_or_else(|| format!("{}: has no cell {name}", self.file))?;
        if let Some(again) = found.next() {
            return Err(format!("{}:{}: a second cell {name}", self.file, again.line));
        }
        Ok(cell)
    }

    /// A pin group of a cell.
    pub fn pin<'a>(&self, cell: &'a Group, name: &str) -> Result<&'a Group, String> {
        let mut found = cell.groups("pin").filter(|g| g.args.iter().any(|w| w.text == name));
        let pin = found.next().ok_or_else(|| format!("{}: cell {} has no pin {name}", self.file, cell.name()))?;
        if let Some(again) = found.next() {
            return Err(format!("{}:{}: cell {} has a second pin {name}", self.file, again.line, cell.name()));
        }
        Ok(pin)
    }

    /// The one timing group of a pin with this related pin and timing type.
    pub fn timing<'a>(&self, cell: &Group, pin: &'a Group, related: &str, timing_type: &str) -> Result<&'a Group, String> {
        let matches = |g: &&Group| {
            g.attribute("related_pin").is_some_and(|w| w.text.split_whitespace().any(|p| p == related))
                && g.attribute("timing_type").is_some_and(|w| w.text == timing_type)
        };
        let mut found = pin.groups("timing").filter(matches);
        let timing = found.next().ok_or_else(|| {
            format!(
                "{}: cell {}, pin {}: no timing group with related_pin {related} and timing_type {timing_type}",
                self.file,
                cell.name(),
                pin.name()
            )
        })?;
        if let Some(again) = found.next() {
            return Err(format!(
                "{}:{}: cell {}, pin {}: a second timing group with related_pin {related} and timing_type {timing_type}",
                self.file,
                again.line,
                cell.name(),
                pin.name()
            ));
        }
        Ok(timing)
    }

    /// A two-dimensional table group (cell_rise, fall_constraint, ...) of a timing group,
    /// with both indices and every value read as numbers, and rows and columns counted
    /// against the indices. `context` names the cell, pin and arc in messages.
    pub fn table(&self, timing: &Group, kind: &str, context: &str) -> Result<Table, String> {
        let mut found = timing.groups(kind);
        let group = found
            .next()
            .ok_or_else(|| format!("{}:{}: {context}: no {kind} table", self.file, timing.line))?;
        if let Some(again) = found.next() {
            return Err(format!("{}:{}: {context}: a second {kind} table", self.file, again.line));
        }
        let at = |line: usize, message: String| format!("{}:{line}: {context}, {kind}: {message}", self.file);
        let index = |name: &str| -> Result<Vec<Decimal>, String> {
            let args = group.complex(name).ok_or_else(|| at(group.line, format!("no {name}")))?;
            let mut numbers = Vec::new();
            for word in args {
                numbers.extend(numbers_of(&word.text).map_err(|m| at(word.line, format!("{name}: {m}")))?);
            }
            if numbers.is_empty() {
                return Err(at(group.line, format!("{name} is empty")));
            }
            Ok(numbers)
        };
        let index_1 = index("index_1")?;
        let index_2 = index("index_2")?;
        let rows = group.complex("values").ok_or_else(|| at(group.line, "no values".into()))?;
        if rows.len() != index_1.len() {
            let line = rows.first().map(|w| w.line).unwrap_or(group.line);
            return Err(at(line, format!("values has {} rows for the {} points of index_1", rows.len(), index_1.len())));
        }
        let mut values = Vec::new();
        for (row, word) in rows.iter().enumerate() {
            let numbers = numbers_of(&word.text).map_err(|m| at(word.line, format!("values row {}: {m}", row + 1)))?;
            if numbers.len() != index_2.len() {
                return Err(at(
                    word.line,
                    format!("values row {} has {} entries for the {} points of index_2", row + 1, numbers.len(), index_2.len()),
                ));
            }
            values.push(numbers);
        }
        Ok(Table { index_1, index_2, values, line: group.line })
    }
}

/// The numbers of a comma-separated list such as "0.0186, 0.0966".
fn numbers_of(text: &str) -> Result<Vec<Decimal>, String> {
    let mut numbers = Vec::new();
    for (position, item) in text.split(',').enumerate() {
        let item = item.trim();
        let number = Decimal::from_str(item)
            .or_else(|_| Decimal::from_scientific(item))
            .map_err(|_| format!("entry {} '{item}' is not a number", position + 1))?;
        numbers.push(number);
    }
    Ok(numbers)
}

#[derive(Debug, Clone, PartialEq)]
enum Token {
    Word(String),
    Text(String),
    Punct(char),
}

type Fault = (usize, String);

fn tokenize(text: &str) -> Result<Vec<(Token, usize)>, Fault> {
    let mut tokens = Vec::new();
    let chars: Vec<char> = text.chars().collect();
    let mut line = 1;
    let mut i = 0;
    while i < chars.len() {
        let c = chars[i];
        if c == '\n' {
            line += 1;
            i += 1;
        } else if c.is_whitespace() || c == '\\' {
            // A backslash only continues the line.
            i += 1;
        } else if c == '/' && chars.get(i + 1) == Some(&'*') {
            let start = line;
            i += 2;
            loop {
                match chars.get(i) {
                    None => return Err((start, "comment is not closed".into())),
                    Some('*') if chars.get(i + 1) == Some(&'/') => {
                        i += 2;
                        break;
                    }
                    Some('\n') => line += 1,
                    _ => {}
                }
                i += 1;
            }
        } else if c == '"' {
            let start = line;
            let mut value = String::new();
            i += 1;
            loop {
                match chars.get(i) {
                    None => return Err((start, "string is not closed".into())),
                    Some('"') => break,
                    Some('\n') => return Err((start, "string runs past the end of its line".into())),
                    Some(&ch) => value.push(ch),
                }
                i += 1;
            }
            i += 1;
            tokens.push((Token::Text(value), start));
        } else if "(){}:;,".contains(c) {
            tokens.push((Token::Punct(c), line));
            i += 1;
        } else {
            let mut value = String::new();
            while let Some(&ch) = chars.get(i) {
                if ch.is_whitespace() || "(){}:;,\"\\".contains(ch) {
                    break;
                }
                value.push(ch);
                i += 1;
            }
            tokens.push((Token::Word(value), line));
        }
    }
    Ok(tokens)
}

enum Statement {
    Simple(String, Word),
    Complex(String, Vec<Word>),
    Group(Group),
}

struct Parser {
    tokens: Vec<(Token, usize)>,
    at: usize,
}

impl Parser {
    fn next(&mut self) -> Option<(Token, usize)> {
        let token = self.tokens.get(self.at).cloned();
        self.at += 1;
        token
    }

    /// Statements up to the closing brace of the group opened at `open`, or to the end of the file.
    fn body(&mut self, open: Option<(&str, usize)>) -> Result<Vec<Statement>, Fault> {
        let mut statements = Vec::new();
        loop {
            let (token, line) = match self.next() {
                Some(next) => next,
                None => match open {
                    Some((kind, opened)) => return Err((opened, format!("{kind} group is not closed"))),
                    None => return Ok(statements),
                },
            };
            let name = match token {
                Token::Punct('}') if open.is_some() => return Ok(statements),
                Token::Word(name) => name,
                other => return Err((line, format!("expected a name, found {}", show(&other)))),
            };
            match self.next() {
                Some((Token::Punct(':'), _)) => {
                    let mut value: Vec<String> = Vec::new();
                    loop {
                        match self.next() {
                            Some((Token::Punct(';'), _)) => break,
                            Some((Token::Word(w) | Token::Text(w), _)) => value.push(w),
                            Some((other, at)) => return Err((at, format!("{name}: expected ';', found {}", show(&other)))),
                            None => return Err((line, format!("{name}: no ';'"))),
                        }
                    }
                    if value.is_empty() {
                        return Err((line, format!("{name} has no value")));
                    }
                    statements.push(Statement::Simple(name, Word { text: value.join(" "), line }));
                }
                Some((Token::Punct('('), _)) => {
                    let args = self.args(&name, line)?;
                    match self.next() {
                        Some((Token::Punct('{'), _)) => {
                            let body = self.body(Some((&name, line)))?;
                            let mut group = Group { kind: name, args, line, simple: vec![], complex: vec![], groups: vec![] };
                            for statement in body {
                                match statement {
                                    Statement::Simple(key, value) => group.simple.push((key, value)),
                                    Statement::Complex(key, args) => group.complex.push((key, args)),
                                    Statement::Group(child) => group.groups.push(child),
                                }
                            }
                            statements.push(Statement::Group(group));
                        }
                        Some((Token::Punct(';'), _)) => statements.push(Statement::Complex(name, args)),
                        Some((other, at)) => return Err((at, format!("{name} (...): expected '{{' or ';', found {}", show(&other)))),
                        None => return Err((line, format!("{name} (...): the file ends"))),
                    }
                }
                Some((other, at)) => return Err((at, format!("{name}: expected ':' or '(', found {}", show(&other)))),
                None => return Err((line, format!("{name}: the file ends"))),
            }
        }
    }

    /// The arguments after an opening parenthesis, up to the closing one.
    fn args(&mut self, name: &str, line: usize) -> Result<Vec<Word>, Fault> {
        let mut args = Vec::new();
        let mut expect_value = true;
        loop {
            match self.next() {
                Some((Token::Punct(')'), _)) => return Ok(args),
                Some((Token::Punct(','), _)) if !expect_value => expect_value = true,
                Some((Token::Word(text) | Token::Text(text), at)) if expect_value => {
                    args.push(Word { text, line: at });
                    expect_value = false;
                }
                Some((other, at)) => return Err((at, format!("{name} (...): unexpected {}", show(&other)))),
                None => return Err((line, format!("{name} (...): the file ends"))),
            }
        }
    }
}

fn show(token: &Token) -> String {
    match token {
        Token::Word(w) => format!("'{w}'"),
        Token::Text(t) => format!("\"{t}\""),
        Token::Punct(c) => format!("'{c}'"),
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    const LIB: &str = r#"library (l) {
  time_unit : "1ns";
  capacitive_load_unit (1,pf);
  /* a comment */
  cell (c) {
    pin (Z) {
      timing () {
        related_pin : "A";
        timing_type : combinational_rise;
        cell_rise (t) {
          index_1 ("0.1, 0.2");
          index_2 ("1, 2, 3");
          values ( \
"0.5, 0.6, 0.7", \
"0.8, 0.9, 1.0" \
          );
        }
      }
    }
  }
}
"#;

    #[test]
    fn reads_groups_attributes_and_tables() {
        let lib = Liberty::parse(LIB, "l.lib").unwrap();
        assert_eq!(lib.library.attribute("time_unit").unwrap().text, "1ns");
        assert_eq!(lib.library.complex("capacitive_load_unit").unwrap().len(), 2);
        let cell = lib.cell("c").unwrap();
        let pin = lib.pin(cell, "Z").unwrap();
        let timing = lib.timing(cell, pin, "A", "combinational_rise").unwrap();
        let table = lib.table(timing, "cell_rise", "Z").unwrap();
        assert_eq!(table.index_2.len(), 3);
        assert_eq!(table.values[1][2].to_string(), "1.0");
        assert_eq!(table.line, 10);
    }

    #[test]
    fn a_short_row_is_named_with_its_line() {
        let text = LIB.replace("\"0.8, 0.9, 1.0\"", "\"0.8, 0.9\"");
        let lib = Liberty::parse(&text, "l.lib").unwrap();
        let cell = lib.cell("c").unwrap();
        let pin = lib.pin(cell, "Z").unwrap();
        let timing = lib.timing(cell, pin, "A", "combinational_rise").unwrap();
        let err = lib.table(timing, "cell_rise", "Z").unwrap_err();
        assert_eq!(err, "l.lib:15: Z, cell_rise: values row 2 has 2 entries for the 3 points of index_2");
    }

    #[test]
    fn an_unclosed_group_is_refused() {
        let err = Liberty::parse(&LIB[..LIB.len() - 2], "l.lib").err().unwrap();
        assert_eq!(err, "l.lib:1: library group is not closed");
        let err = Liberty::parse(&LIB.replace("    }\n  }\n}\n", "    }\n"), "l.lib").err().unwrap();
        assert_eq!(err, "l.lib:5: cell group is not closed");
        let err = Liberty::parse("library (l) { a : 1 }", "l.lib").err().unwrap();
        assert_eq!(err, "l.lib:1: a: expected ';', found '}'");
    }
}
