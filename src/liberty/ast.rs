use anyhow::{anyhow, Result};

#[derive(Clone, Debug, PartialEq)]
pub enum Value {
    Str(String), // was quoted; the text between the quotes, line continuations removed, escapes as written
    Word(String), // bare: number, identifier or expression, as written
}

#[derive(Clone, Debug, PartialEq)]
pub struct Group {
    pub kind: String,
    pub names: Vec<Value>,
    pub items: Vec<Item>,
    pub line: usize, // 1-based line of the kind word; 0 for groups built in code
}

#[derive(Clone, Debug, PartialEq)]
pub enum Item {
    Simple {
        name: String,
        value: Value,
        line: usize,
    }, // name : value ;
    Complex {
        name: String,
        args: Vec<Value>,
        line: usize,
    }, // name (a, b, ...) ;
    Group(Group),
}

impl Value {
    pub fn as_str(&self) -> &str {
        match self {
            Value::Str(text) | Value::Word(text) => text,
        }
    }

    pub fn as_f64(&self) -> Result<f64> {
        let text = self.as_str().trim();
        text.parse::<f64>()
            .map_err(|_| anyhow!("'{text}' is not a number"))
    }

    // A bare number in plain decimal with 10 significant digits, trailing zeros dropped.
    pub fn number(value: f64) -> Value {
        Value::Word(format_number(value))
    }
}

// Plain decimal rather than scientific notation, so every Liberty reader takes it.
pub fn format_number(value: f64) -> String {
    assert!(
        value.is_finite(),
        "a Liberty number must be finite, got {value}"
    );
    if value == 0.0 {
        return "0".to_string();
    }
    let scientific = format!("{:.9e}", value.abs());
    let (mantissa, exponent) = scientific
        .split_once('e')
        .expect("Rust's {:e} output has an exponent");
    let exponent: i32 = exponent
        .parse()
        .expect("Rust's {:e} exponent is an integer");
    let digits: String = mantissa.chars().filter(|c| c.is_ascii_digit()).collect();
    // digits holds d0 d1..d9 and means d0.d1..d9 * 10^exponent.
    let point = exponent + 1; // digits before the decimal point
    let mut text = if point <= 0 {
        format!("0.{}{}", "0".repeat((-point) as usize), digits)
    } else if point as usize >= digits.len() {
        format!("{}{}", digits, "0".repeat(point as usize - digits.len()))
    } else {
        format!(
            "{}.{}",
            &digits[..point as usize],
            &digits[point as usize..]
        )
    };
    if text.contains('.') {
        text.truncate(text.trim_end_matches('0').trim_end_matches('.').len());
    }
    if value < 0.0 {
        text.insert(0, '-');
    }
    text
}

impl Item {
    pub fn line(&self) -> usize {
        match self {
            Item::Simple { line, .. } | Item::Complex { line, .. } => *line,
            Item::Group(group) => group.line,
        }
    }
}

impl Group {
    pub fn new(kind: &str, names: Vec<Value>) -> Group {
        Group {
            kind: kind.to_string(),
            names,
            items: Vec::new(),
            line: 0,
        }
    }

    pub fn name(&self) -> Option<&str> {
        self.names.first().map(Value::as_str)
    }

    // The first simple attribute of that name; Liberty readers take the first, so do we.
    pub fn simple(&self, name: &str) -> Option<&Value> {
        self.items.iter().find_map(|item| match item {
            Item::Simple { name: n, value, .. } if n == name => Some(value),
            _ => None,
        })
    }

    pub fn complex(&self, name: &str) -> Option<&[Value]> {
        self.items.iter().find_map(|item| match item {
            Item::Complex { name: n, args, .. } if n == name => Some(args.as_slice()),
            _ => None,
        })
    }

    // Every complex attribute of that name, e.g. each voltage_map.
    pub fn complexes<'a, 'n>(
        &'a self,
        name: &'n str,
    ) -> impl Iterator<Item = &'a [Value]> + use<'a, 'n> {
        self.items.iter().filter_map(move |item| match item {
            Item::Complex { name: n, args, .. } if n == name => Some(args.as_slice()),
            _ => None,
        })
    }

    pub fn groups<'a, 'k>(
        &'a self,
        kind: &'k str,
    ) -> impl Iterator<Item = &'a Group> + use<'a, 'k> {
        self.items.iter().filter_map(move |item| match item {
            Item::Group(group) if group.kind == kind => Some(group),
            _ => None,
        })
    }

    // A group may carry several names, e.g. pin (A, B); any of them matches.
    pub fn group_named(&self, kind: &str, name: &str) -> Option<&Group> {
        self.groups(kind)
            .find(|group| group.names.iter().any(|n| n.as_str() == name))
    }

    pub fn push_simple(&mut self, name: &str, value: Value) -> &mut Group {
        self.items.push(Item::Simple {
            name: name.to_string(),
            value,
            line: 0,
        });
        self
    }

    pub fn push_complex(&mut self, name: &str, args: Vec<Value>) -> &mut Group {
        self.items.push(Item::Complex {
            name: name.to_string(),
            args,
            line: 0,
        });
        self
    }

    pub fn push_group(&mut self, group: Group) -> &mut Group {
        self.items.push(Item::Group(group));
        self
    }

    // "cell (\"x\")" for messages.
    pub fn title(&self) -> String {
        let names: Vec<&str> = self.names.iter().map(Value::as_str).collect();
        format!("{} ({})", self.kind, names.join(", "))
    }

    // Line numbers set to 0 throughout, so trees read from different text compare equal.
    pub fn strip_lines(&mut self) {
        self.line = 0;
        for item in &mut self.items {
            match item {
                Item::Simple { line, .. } | Item::Complex { line, .. } => *line = 0,
                Item::Group(group) => group.strip_lines(),
            }
        }
    }

    pub fn without_lines(&self) -> Group {
        let mut copy = self.clone();
        copy.strip_lines();
        copy
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn numbers_are_plain_decimal_with_ten_significant_digits() {
        assert_eq!(format_number(1.0), "1");
        assert_eq!(format_number(25.0), "25");
        assert_eq!(format_number(1.8), "1.8");
        assert_eq!(format_number(-0.0017945), "-0.0017945");
        assert_eq!(format_number(1.0 / 3.0), "0.3333333333");
        assert_eq!(format_number(2.0e-13), "0.0000000000002");
        assert_eq!(format_number(123456789012.0), "123456789000");
        assert_eq!(format_number(0.0), "0");
        assert_eq!(Value::number(0.0125).as_f64().unwrap(), 0.0125);
    }

    #[test]
    fn lookups_find_first_match_and_any_name() {
        let mut cell = Group::new("cell", vec![Value::Str("c".into())]);
        cell.push_simple("area", Value::number(2.5))
            .push_simple("area", Value::number(9.0));
        cell.push_group(Group::new(
            "pin",
            vec![Value::Word("A".into()), Value::Word("B".into())],
        ));
        assert_eq!(cell.simple("area").unwrap().as_f64().unwrap(), 2.5);
        assert!(cell.group_named("pin", "B").is_some());
        assert!(cell.group_named("pin", "C").is_none());
        assert!(Value::Word("x1".into()).as_f64().is_err());
    }
}
