use super::ast::{Group, Item, Value};
use nom::branch::alt;
use nom::bytes::complete::{tag, take_until, take_while, take_while1};
use nom::character::complete::{char, line_ending, space0};
use nom::combinator::{opt, recognize};
use nom::error::{ErrorKind, ParseError as NomParseError};
use nom::sequence::{pair, tuple};
use nom::IResult;
use std::cell::{Cell, RefCell};
use std::fmt;
use std::path::Path;

#[derive(Clone, Debug, PartialEq)]
pub struct ParseError {
    pub line: usize,   // 1-based
    pub column: usize, // 1-based, in characters
    pub message: String,
}

impl fmt::Display for ParseError {
    fn fmt(&self, f: &mut fmt::Formatter<'_>) -> fmt::Result {
        write!(f, "line {}: {}", self.line, self.message)
    }
}

impl std::error::Error for ParseError {}

pub fn parse(text: &str) -> Result<Group, ParseError> {
    let parser = Parser::new(text);
    match parser.file(text) {
        Ok((_, group)) => Ok(group),
        Err(nom::Err::Error(fail)) | Err(nom::Err::Failure(fail)) => Err(parser.error(fail)),
        Err(nom::Err::Incomplete(_)) => unreachable!("only complete parsers are used"),
    }
}

pub fn parse_file(path: &Path) -> anyhow::Result<Group> {
    let bytes = std::fs::read(path)
        .map_err(|e| anyhow::anyhow!("{}: can not read: {e}", path.display()))?;
    // Comments in some Liberty files carry Latin-1; the grammar itself is ASCII.
    let text = match String::from_utf8(bytes) {
        Ok(text) => text,
        Err(e) => String::from_utf8_lossy(e.as_bytes()).into_owned(),
    };
    parse(&text).map_err(|e| anyhow::anyhow!("{}:{}: {}", path.display(), e.line, e.message))
}

// Where parsing stopped and why; `at` is the rest of the input from that point.
#[derive(Debug)]
struct Fail<'a> {
    at: &'a str,
    message: String,
}

impl<'a> NomParseError<&'a str> for Fail<'a> {
    fn from_error_kind(at: &'a str, kind: ErrorKind) -> Self {
        Fail {
            at,
            message: format!("unexpected text ({})", kind.description()),
        }
    }

    fn append(_: &'a str, _: ErrorKind, other: Self) -> Self {
        other
    }
}

type Res<'a, T> = IResult<&'a str, T, Fail<'a>>;

fn fail<'a, T>(at: &'a str, message: String) -> Res<'a, T> {
    Err(nom::Err::Failure(Fail { at, message }))
}

// The first line whose indentation disagrees with the group structure: a '}' indented unlike
// its group's opening line, or a statement back at its group's indentation. A missing or
// extra brace otherwise only shows at the end of the file, far from its cause.
struct BraceHint {
    line: usize,
    message: String,
}

struct Parser<'t> {
    text: &'t str,
    line_starts: Vec<usize>,
    hint: RefCell<Option<BraceHint>>,
    depth: Cell<usize>,
}

// Far deeper than any Liberty file nests; a guard against running out of stack on garbage.
const MAX_DEPTH: usize = 200;

impl<'t> Parser<'t> {
    fn new(text: &'t str) -> Parser<'t> {
        let mut line_starts = vec![0];
        line_starts.extend(text.match_indices('\n').map(|(at, _)| at + 1));
        Parser {
            text,
            line_starts,
            hint: RefCell::new(None),
            depth: Cell::new(0),
        }
    }

    fn offset(&self, rest: &str) -> usize {
        self.text.len() - rest.len()
    }

    fn line(&self, rest: &str) -> usize {
        let offset = self.offset(rest);
        self.line_starts.partition_point(|&start| start <= offset)
    }

    // Leading blanks of a line; None when `rest` is not the first non-blank of its line.
    fn indent_before(&self, rest: &str) -> Option<usize> {
        let line = self.line(rest);
        let start = self.line_starts[line - 1];
        let before = &self.text[start..self.offset(rest)];
        before
            .chars()
            .all(|c| c == ' ' || c == '\t')
            .then(|| before.chars().count())
    }

    fn error(&self, fail: Fail) -> ParseError {
        let line = self.line(fail.at);
        let start = self.line_starts[line - 1];
        let column = self.text[start..self.offset(fail.at)].chars().count() + 1;
        let excerpt: String = fail
            .at
            .lines()
            .next()
            .unwrap_or("")
            .chars()
            .take(40)
            .collect();
        let message = if excerpt.trim().is_empty() {
            format!("{} (column {column})", fail.message)
        } else {
            format!(
                "{} (column {column}, at '{}')",
                fail.message,
                excerpt.trim_end()
            )
        };
        ParseError {
            line,
            column,
            message,
        }
    }

    fn file(&self, i: &'t str) -> Res<'t, Group> {
        let (i, _) = skip(i)?;
        if i.is_empty() {
            return fail(i, "the file holds no Liberty group".to_string());
        }
        let (i, item) = self.statement(i)?;
        let Item::Group(group) = item else {
            return fail(
                self.at_line(item.line()),
                "expected a group such as library (...) { ... } at the top".to_string(),
            );
        };
        let (rest, _) = skip(i)?;
        if !rest.is_empty() {
            let detected = format!(
                "text after the end of {} (opened on line {}, closed on line {})",
                group.title(),
                group.line,
                self.line(i)
            );
            return self.brace_fail(rest, detected);
        }
        Ok((rest, group))
    }

    fn at_line(&self, line: usize) -> &'t str {
        &self.text[self.line_starts[line - 1]..]
    }

    // A brace imbalance shows far from its cause; point at the first misindented '}' when there is one.
    fn brace_fail<T>(&self, at: &'t str, detected: String) -> Res<'t, T> {
        match self.hint.borrow_mut().take() {
            Some(hint) => {
                let at_hint = self.at_line(hint.line).trim_start_matches([' ', '\t']);
                fail(at_hint, format!("{}; {detected}", hint.message))
            }
            None => fail(at, detected),
        }
    }

    // name : value ;  |  name (args) ;  |  name (names) { items }
    fn statement(&self, i: &'t str) -> Res<'t, Item> {
        let start = i;
        let line = self.line(start);
        let (i, name) = match identifier(i) {
            Ok(found) => found,
            Err(_) => return fail(i, "expected an attribute or group name".to_string()),
        };
        let (i, _) = space0(i)?;
        if let Ok((i, _)) = char::<_, Fail>(':')(i) {
            let (i, _) = skip(i)?;
            let (i, value) = self.simple_value(i, name)?;
            let (i, _) = self.end_of_statement(i, name)?;
            return Ok((
                i,
                Item::Simple {
                    name: name.to_string(),
                    value,
                    line,
                },
            ));
        }
        let (i, _) = skip(i)?;
        if let Ok((i, _)) = char::<_, Fail>('(')(i) {
            let (i, args) = self.arguments(i, name)?;
            let (after, _) = skip(i)?;
            if let Ok((body, _)) = char::<_, Fail>('{')(after) {
                if self.depth.get() >= MAX_DEPTH {
                    return fail(start, format!("groups nested more than {MAX_DEPTH} deep"));
                }
                self.depth.set(self.depth.get() + 1);
                let (i, items) = self.group_body(body, start, name, &args, line)?;
                self.depth.set(self.depth.get() - 1);
                return Ok((
                    i,
                    Item::Group(Group {
                        kind: name.to_string(),
                        names: args,
                        items,
                        line,
                    }),
                ));
            }
            let (i, _) = self.end_of_statement(i, name)?;
            return Ok((
                i,
                Item::Complex {
                    name: name.to_string(),
                    args,
                    line,
                },
            ));
        }
        let (i, _) = space0(i)?;
        fail(i, format!("expected ':' or '(' after '{name}'"))
    }

    fn simple_value(&self, i: &'t str, name: &str) -> Res<'t, Value> {
        if i.starts_with('"') {
            let (i, text) = self.quoted(i)?;
            return Ok((i, Value::Str(text)));
        }
        let (i, text) = bare_value(i)?;
        let text = text.trim_end();
        if text.is_empty() {
            return fail(i, format!("attribute '{name}' has no value"));
        }
        Ok((i, Value::Word(text.to_string())))
    }

    // ';' ends a statement; real files sometimes leave it out before a line break or '}'.
    fn end_of_statement(&self, i: &'t str, name: &str) -> Res<'t, ()> {
        let (i, _) = skip_inline(i)?;
        if let Ok((i, _)) = char::<_, Fail>(';')(i) {
            return Ok((i, ()));
        }
        if i.is_empty() || i.starts_with(['\n', '\r', '}']) || i.starts_with("//") {
            return Ok((i, ()));
        }
        fail(i, format!("expected ';' after '{name}'"))
    }

    // Group names or complex-attribute values up to ')', commas optional as in OpenSTA.
    fn arguments(&self, mut i: &'t str, name: &str) -> Res<'t, Vec<Value>> {
        let mut args = Vec::new();
        loop {
            let (rest, _) = skip(i)?;
            i = rest;
            if let Ok((rest, _)) = char::<_, Fail>(')')(i) {
                return Ok((rest, args));
            }
            if i.is_empty() {
                return fail(i, format!("end of file inside the parentheses of '{name}'"));
            }
            if i.starts_with('"') {
                let (rest, text) = self.quoted(i)?;
                args.push(Value::Str(text));
                i = rest;
            } else {
                let (rest, text) = bare_argument(i)?;
                // A continuation right after a bare value belongs to the layout, not the value.
                let text = text
                    .trim_end()
                    .strip_suffix('\\')
                    .unwrap_or(text)
                    .trim_end();
                if text.is_empty() {
                    return fail(i, format!("expected a value or ')' in '{name}(...)'"));
                }
                args.push(Value::Word(text.to_string()));
                i = rest;
            }
            let (rest, _) = skip(i)?;
            i = rest;
            if let Ok((rest, _)) = char::<_, Fail>(',')(i) {
                i = rest;
            } else if !(i.starts_with(')')
                || i.starts_with('"')
                || i.starts_with(|c: char| is_bare_argument(c)))
            {
                if i.is_empty() {
                    return fail(i, format!("end of file inside the parentheses of '{name}'"));
                }
                return fail(i, format!("expected ',' or ')' in '{name}(...)'"));
            }
        }
    }

    fn group_body(
        &self,
        mut i: &'t str,
        start: &'t str,
        kind: &str,
        names: &[Value],
        line: usize,
    ) -> Res<'t, Vec<Item>> {
        let title = || {
            Group {
                kind: kind.to_string(),
                names: names.to_vec(),
                items: Vec::new(),
                line,
            }
            .title()
        };
        let open = self.indent_before(start);
        let mut nested = false; // a child was seen indented deeper than the opening line
        let mut items = Vec::new();
        loop {
            let (rest, _) = skip(i)?;
            i = rest;
            if let Ok((rest, _)) = char::<_, Fail>('}')(i) {
                self.check_closing_brace(open, i, &title, line);
                return Ok((rest, items));
            }
            if i.is_empty() {
                return self.brace_fail(
                    i,
                    format!(
                        "end of file inside {} opened on line {line} (a '}}' is missing)",
                        title()
                    ),
                );
            }
            if let (Some(open), Some(child)) = (open, self.indent_before(i)) {
                if child > open {
                    nested = true;
                } else if nested {
                    let child_line = self.line(i);
                    self.set_hint(child_line, || {
                        format!("this line is indented like {} opened on line {line}, not inside it: a '}}' is probably missing before it", title())
                    });
                }
            }
            let (rest, item) = self.statement(i)?;
            items.push(item);
            i = rest;
        }
    }

    fn check_closing_brace(
        &self,
        open: Option<usize>,
        brace: &str,
        title: &dyn Fn() -> String,
        line: usize,
    ) {
        let (Some(open), Some(close)) = (open, self.indent_before(brace)) else {
            return;
        };
        if open == close {
            return;
        }
        let brace_line = self.line(brace);
        self.set_hint(brace_line, || {
            if close < open {
                format!("this '}}' closes {} opened on line {line} but is indented less: a '}}' is probably missing before it", title())
            } else {
                format!("this '}}' closes {} opened on line {line} but is indented more: it is probably one '}}' too many", title())
            }
        });
    }

    // Only the first suspicion is kept; later ones are usually its echoes.
    fn set_hint(&self, line: usize, message: impl FnOnce() -> String) {
        let mut hint = self.hint.borrow_mut();
        if hint.is_none() {
            *hint = Some(BraceHint {
                line,
                message: message(),
            });
        }
    }

    // "..." with backslash-newline continuations removed; other escapes kept as written.
    fn quoted(&self, i: &'t str) -> Res<'t, String> {
        let bytes = i.as_bytes();
        debug_assert_eq!(bytes[0], b'"');
        let mut text = String::new();
        let mut segment = 1;
        let mut at = 1;
        while at < bytes.len() {
            match bytes[at] {
                b'"' => {
                    text.push_str(&i[segment..at]);
                    return Ok((&i[at + 1..], text));
                }
                b'\\' => {
                    let continuation = recognize(tuple((char::<_, Fail>('\\'), space0, line_ending)))(&i[at..]);
                    if let Ok((after, _)) = continuation {
                        text.push_str(&i[segment..at]);
                        at = i.len() - after.len();
                        segment = at;
                    } else {
                        at += 2;
                    }
                }
                b'\n' => return fail(i, "string not closed on its line (a line break inside quotes needs a '\\' before it)".to_string()),
                _ => at += 1,
            }
        }
        fail(
            i,
            "string not closed before the end of the file".to_string(),
        )
    }
}

fn is_identifier(c: char) -> bool {
    c.is_ascii_alphanumeric() || c == '_' || c == '.'
}

fn identifier(i: &str) -> Res<'_, &str> {
    take_while1(is_identifier)(i)
}

fn is_bare_argument(c: char) -> bool {
    !matches!(c, ',' | ')' | '(' | '"' | '\n' | '\r' | ';' | '{' | '}')
}

fn bare_argument(i: &str) -> Res<'_, &str> {
    take_while(is_bare_argument)(i)
}

// A bare simple value runs to ';', the end of the line, '}' or a comment.
fn bare_value(i: &str) -> Res<'_, &str> {
    let end = i
        .char_indices()
        .find(|&(at, c)| {
            matches!(c, ';' | '\n' | '\r' | '}')
                || (c == '/' && matches!(i[at + 1..].chars().next(), Some('*' | '/')))
        })
        .map_or(i.len(), |(at, _)| at);
    Ok((&i[end..], &i[..end]))
}

fn block_comment(i: &str) -> Res<'_, &str> {
    let (rest, _) = tag("/*")(i)?;
    match take_until::<_, _, Fail>("*/")(rest) {
        Ok((rest, body)) => Ok((&rest[2..], body)),
        Err(_) => fail(i, "comment not closed with '*/'".to_string()),
    }
}

fn line_comment(i: &str) -> Res<'_, &str> {
    recognize(pair(tag("//"), take_while(|c| c != '\n')))(i)
}

fn continuation(i: &str) -> Res<'_, &str> {
    recognize(tuple((
        char('\\'),
        space0,
        alt((line_ending, nom::combinator::eof)),
    )))(i)
}

// Blanks, line breaks, comments and backslash-newline continuations between tokens.
fn skip(mut i: &str) -> Res<'_, ()> {
    loop {
        let (rest, _) = take_while(|c: char| c.is_ascii_whitespace())(i)?;
        i = rest;
        match opt(alt((block_comment, line_comment, continuation)))(i)? {
            (rest, Some(_)) => i = rest,
            (rest, None) => return Ok((rest, ())),
        }
    }
}

// Blanks and block comments on the current line, before an optional ';'.
fn skip_inline(mut i: &str) -> Res<'_, ()> {
    loop {
        let (rest, _) = take_while(|c| c == ' ' || c == '\t')(i)?;
        i = rest;
        match opt(block_comment)(i)? {
            (rest, Some(_)) => i = rest,
            (rest, None) => return Ok((rest, ())),
        }
    }
}

#[cfg(test)]
mod tests {
    use super::*;
    use std::path::PathBuf;

    fn case(name: &str) -> PathBuf {
        Path::new(env!("CARGO_MANIFEST_DIR"))
            .join("tests/cases/liberty")
            .join(name)
    }

    fn error_of(text: &str) -> ParseError {
        parse(text).expect_err("the text should not parse")
    }

    #[test]
    fn whole_kit_file_parses_quickly() {
        let (lib, elapsed) = crate::liberty::kit::library();
        eprintln!(
            "parsed {} in {:.3} s",
            crate::liberty::kit::LIB,
            elapsed.as_secs_f64()
        );
        assert_eq!(lib.kind, "library");
        assert_eq!(lib.name(), Some("sky130_fd_sc_hd__tt_025C_1v80"));
        assert_eq!(lib.line, 1);
        assert_eq!(lib.groups("cell").count(), 428);
        assert!(elapsed.as_secs_f64() < 10.0, "parsing took {elapsed:?}");
        let dlclkp = lib
            .group_named("cell", "sky130_fd_sc_hd__dlclkp_1")
            .unwrap();
        assert_eq!(dlclkp.line, 57211);
    }

    #[test]
    fn small_library_features() {
        let lib = parse_file(&case("small.lib")).unwrap();
        assert_eq!(lib.line, 2, "the comment on line 1 is skipped");
        assert_eq!(lib.complex("define").unwrap().len(), 3);
        assert_eq!(
            lib.simple("delay_model"),
            Some(&Value::Word("table_lookup".into()))
        );
        // The ';' is missing after these two; the value still ends at the line break.
        assert_eq!(lib.simple("nom_voltage"), Some(&Value::Word("1.8".into())));
        assert_eq!(
            lib.simple("nom_temperature"),
            Some(&Value::Word("25".into()))
        );
        assert!(lib.items.iter().any(
            |item| matches!(item, Item::Simple { name, line: 22, .. } if name == "nom_process")
        ));
        let cell = lib.group_named("cell", "ogrin_buf").unwrap();
        assert_eq!(cell.names, vec![Value::Str("ogrin_buf".into())]);
        assert_eq!(
            cell.simple("ogrin_note"),
            Some(&Value::Str("a note that goes on over two lines".into()))
        );
        assert!(matches!(&cell.items[1], Item::Simple { name, line: 36, .. } if name == "area"));
        let ab = cell.group_named("pin", "B").unwrap();
        assert_eq!(
            ab.names,
            vec![Value::Word("A".into()), Value::Word("B".into())]
        );
        let y = cell.group_named("pin", "Y").unwrap();
        assert_eq!(
            y.simple("power_down_function"),
            Some(&Value::Word("(!VPWR + VGND)".into()))
        );
        let timing = y.groups("timing").next().unwrap();
        assert!(timing.names.is_empty());
        let rise = timing.groups("cell_rise").next().unwrap();
        assert_eq!(
            rise.complex("values").unwrap(),
            &[
                Value::Str("0.1, 0.2".into()),
                Value::Str("0.3, 0.45".into())
            ]
        );
        assert_eq!(timing.groups("cell_fall").next().unwrap().line, 55);
    }

    #[test]
    fn stray_token_names_its_line() {
        let err = parse_file(&case("garbled_stray_token.lib"))
            .unwrap_err()
            .to_string();
        assert!(
            err.contains("garbled_stray_token.lib:7: expected ':' or '(' after 'this'"),
            "{err}"
        );
        let direct = error_of(&std::fs::read_to_string(case("garbled_stray_token.lib")).unwrap());
        assert_eq!((direct.line, direct.column), (7, 18));
        assert!(direct.to_string().starts_with("line 7: "), "{direct}");
    }

    #[test]
    fn missing_brace_points_at_the_misindented_line() {
        let err = error_of(&std::fs::read_to_string(case("garbled_missing_brace.lib")).unwrap());
        assert_eq!(err.line, 8, "{err}");
        assert!(err.message.contains("pin (A) opened on line 5"), "{err}");
        assert!(
            err.message
                .contains("end of file inside library (ogrin_garbled) opened on line 1"),
            "{err}"
        );
    }

    #[test]
    fn extra_brace_points_at_itself() {
        let err = error_of(&std::fs::read_to_string(case("garbled_extra_brace.lib")).unwrap());
        assert_eq!(err.line, 6, "{err}");
        assert!(err.message.contains("one '}' too many"), "{err}");
    }

    #[test]
    fn unindented_errors_fall_back_to_where_they_show() {
        assert_eq!(
            error_of("library (l) {\ncell (c) {\narea : 1;\n}\n").line,
            5
        );
        let err = error_of("library (l) {\n}\n}\n");
        assert_eq!(err.line, 3);
        assert!(
            err.message.contains("text after the end of library (l)"),
            "{err}"
        );
    }

    #[test]
    fn lexical_errors() {
        let err = error_of("library (l) {\n  a : \"open\n  b : 1;\n}\n");
        assert_eq!(err.line, 2);
        assert!(err.message.contains("string not closed"), "{err}");
        let err = error_of("library (l) {\n  /* never closed\n  b : 1;\n}\n");
        assert_eq!(err.line, 2);
        assert!(err.message.contains("comment not closed"), "{err}");
        let err = error_of("library (l) {\n  a : 1 2;\n  b : ;\n}\n");
        assert_eq!(err.line, 3);
        assert!(err.message.contains("'b' has no value"), "{err}");
        let err = error_of("library (l) {\n  index_1 (\"1\", ;\n}\n");
        assert_eq!(err.line, 2);
        let err = error_of("library (l) {\n  a : 1;\n  b (2) c;\n}\n");
        assert_eq!(err.line, 3);
        assert!(err.message.contains("expected ';' after 'b'"), "{err}");
        assert_eq!(
            error_of("").message,
            "the file holds no Liberty group (column 1)"
        );
        assert_eq!(error_of("a : 1;").line, 1);
    }

    #[test]
    fn missing_file_names_its_path() {
        let path = case("nokit_absent.lib");
        let err = parse_file(&path).unwrap_err().to_string();
        assert!(err.contains(&path.display().to_string()), "{err}");
    }

    #[test]
    fn comments_continuations_and_bare_forms() {
        let lib = parse(
            "// leading comment\nlibrary(l){a:1;b : \"x\" /* c */ ;\n\
             values ( \"1, 2\", \\\n \"3, 4\" ) ;\n\
             f : A & !B // trailing\n\
             g (1 2, \"q\" \"r\");\n\
             }",
        )
        .unwrap();
        assert_eq!(lib.line, 2);
        assert_eq!(lib.simple("a"), Some(&Value::Word("1".into())));
        assert_eq!(lib.simple("b"), Some(&Value::Str("x".into())));
        assert_eq!(lib.complex("values").unwrap().len(), 2);
        assert_eq!(lib.simple("f"), Some(&Value::Word("A & !B".into())));
        assert_eq!(
            lib.complex("g").unwrap(),
            &[
                Value::Word("1 2".into()),
                Value::Str("q".into()),
                Value::Str("r".into())
            ]
        );
        assert_eq!(lib.items[3].line(), 5);
        let lib = parse("library (l) {\n  fanout_length (1, \\\n    2.5);\n}\n").unwrap();
        assert_eq!(
            lib.complex("fanout_length").unwrap(),
            &[Value::Word("1".into()), Value::Word("2.5".into())]
        );
        let lib = parse("library (l) {\n  g (a \\\n b);\n}\n").unwrap();
        assert_eq!(
            lib.complex("g").unwrap(),
            &[Value::Word("a".into()), Value::Word("b".into())]
        );
    }

    #[test]
    fn deep_nesting_is_an_error_not_a_crash() {
        let text = "g () {\n".repeat(MAX_DEPTH + 1) + &"}\n".repeat(MAX_DEPTH + 1);
        let err = error_of(&text);
        assert_eq!(err.line, MAX_DEPTH + 1);
        assert!(parse(&("g () {\n".repeat(MAX_DEPTH) + &"}\n".repeat(MAX_DEPTH))).is_ok());
    }
}
