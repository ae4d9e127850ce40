use std::collections::BTreeMap;

use anyhow::{bail, Result};

const PAD_CLASSES: [&str; 4] = ["PAD INPUT", "PAD OUTPUT", "PAD INOUT", "PAD POWER"];

pub fn pad_pitch_nm(lef: &str, origin: &str) -> Result<i64> {
    let macros = read_macros(lef, origin)?;

    let mut widths: BTreeMap<i64, Vec<String>> = BTreeMap::new();
    for lef_macro in &macros {
        if !PAD_CLASSES.contains(&lef_macro.class.as_str()) {
            continue;
        }
        let Some(size) = &lef_macro.size else {
            bail!(
                "macro {} in {origin} is a pad but has no SIZE",
                lef_macro.name
            );
        };
        let width = to_nm(&size[0], origin)?;
        if width <= 0 {
            bail!(
                "macro {} in {origin} has a SIZE width of {} um",
                lef_macro.name,
                size[0].text
            );
        }
        widths
            .entry(width)
            .or_default()
            .push(lef_macro.name.clone());
    }

    match widths.len() {
        0 => bail!(
            "no macro in {origin} has CLASS {}, so the pad pitch is unknown",
            PAD_CLASSES.join(", ")
        ),
        1 => Ok(*widths.keys().next().unwrap()),
        _ => {
            let groups: Vec<String> = widths
                .iter()
                .map(|(width, names)| format!("{} nm ({})", width, names.join(", ")))
                .collect();
            bail!(
                "pad macros in {origin} disagree on their width: {}",
                groups.join("; ")
            )
        }
    }
}

pub fn pin_span_nm(lef: &str, macro_name: &str, pin: &str) -> Result<(i64, i64)> {
    span(lef, macro_name, pin, None)
}

pub fn pin_layer_span_nm(
    lef: &str,
    macro_name: &str,
    pin: &str,
    layer: &str,
) -> Result<(i64, i64)> {
    span(lef, macro_name, pin, Some(layer))
}

fn span(lef: &str, macro_name: &str, pin: &str, layer: Option<&str>) -> Result<(i64, i64)> {
    let origin = "the LEF text";
    let macros = read_macros(lef, origin)?;
    let Some(lef_macro) = macros.iter().find(|candidate| candidate.name == macro_name) else {
        bail!("macro {macro_name} is not in the LEF");
    };
    let Some(shapes) = lef_macro.pins.get(pin) else {
        bail!("macro {macro_name} has no pin {pin}");
    };

    let mut extent: Option<(i64, i64)> = None;
    for shape in shapes {
        if layer.is_some_and(|wanted| wanted != shape.layer) {
            continue;
        }
        for x in &shape.xs {
            let x = to_nm(x, origin)?;
            extent = Some(match extent {
                None => (x, x),
                Some((low, high)) => (low.min(x), high.max(x)),
            });
        }
    }

    match (extent, layer) {
        (Some(extent), _) => Ok(extent),
        (None, None) => bail!("pin {pin} of macro {macro_name} has no RECT"),
        (None, Some(layer)) => bail!("pin {pin} of macro {macro_name} has no RECT on {layer}"),
    }
}

// TOKENS

#[derive(Debug, Clone)]
struct Token {
    text: String,
    line: usize,
}

fn tokenize(lef: &str) -> Vec<Token> {
    let mut tokens = Vec::new();
    let mut current = String::new();
    let mut current_line = 1;
    let mut line = 1;
    let mut quoted = false;
    let mut comment = false;

    // Quoted strings may span lines (LEF58 properties), so the text is
    // scanned as a whole rather than line by line.
    for c in lef.chars() {
        if c == '\n' {
            line += 1;
        }
        if comment {
            comment = c != '\n';
            continue;
        }
        if quoted {
            current.push(c);
            quoted = c != '"';
            continue;
        }
        let boundary = c.is_whitespace() || c == ';';
        if boundary && !current.is_empty() {
            tokens.push(Token {
                text: std::mem::take(&mut current),
                line: current_line,
            });
        }
        match c {
            ';' => tokens.push(Token {
                text: ";".to_string(),
                line,
            }),
            '#' if current.is_empty() => comment = true,
            c if c.is_whitespace() => {}
            c => {
                if current.is_empty() {
                    current_line = line;
                }
                quoted = c == '"';
                current.push(c);
            }
        }
    }
    if !current.is_empty() {
        tokens.push(Token {
            text: current,
            line: current_line,
        });
    }
    tokens
}

// Keywords are case-insensitive in LEF (the stdcell tech LEF writes "Via")
fn keyword(token: &Token) -> String {
    token.text.to_ascii_uppercase()
}

struct Cursor<'a> {
    tokens: &'a [Token],
    position: usize,
    origin: &'a str,
}

impl<'a> Cursor<'a> {
    fn next(&mut self, context: &str) -> Result<&'a Token> {
        let Some(token) = self.tokens.get(self.position) else {
            bail!("garbled LEF {}: file ends inside {context}", self.origin);
        };
        self.position += 1;
        Ok(token)
    }

    fn peek(&self) -> Option<&'a Token> {
        self.tokens.get(self.position)
    }

    fn statement(&mut self, context: &str) -> Result<Vec<&'a Token>> {
        let mut words = Vec::new();
        loop {
            let token = self.next(context)?;
            if token.text == ";" {
                return Ok(words);
            }
            words.push(token);
        }
    }

    // Skips a block that ends with END followed by `closer`
    fn skip_block(&mut self, closer: &str, context: &str) -> Result<()> {
        loop {
            let token = self.next(context)?;
            if keyword(token) == "END" {
                if let Some(following) = self.peek() {
                    if following.text == closer || keyword(following) == closer {
                        self.position += 1;
                        return Ok(());
                    }
                }
            }
        }
    }
}

// MACROS

#[derive(Debug)]
struct Shape {
    layer: String,
    xs: Vec<Token>,
}

#[derive(Debug)]
struct LefMacro {
    name: String,
    class: String,
    size: Option<[Token; 2]>,
    pins: BTreeMap<String, Vec<Shape>>,
}

fn read_macros(lef: &str, origin: &str) -> Result<Vec<LefMacro>> {
    let tokens = tokenize(lef);
    let mut cursor = Cursor {
        tokens: &tokens,
        position: 0,
        origin,
    };
    let mut macros = Vec::new();

    while let Some(token) = cursor.peek() {
        cursor.position += 1;
        match keyword(token).as_str() {
            "MACRO" => {
                let name = cursor.next("a MACRO statement")?;
                macros.push(read_macro(&mut cursor, &name.text)?);
            }
            "SITE" | "LAYER" | "VIA" | "VIARULE" | "NONDEFAULTRULE" | "ARRAY" => {
                let name = cursor.next(&format!("a {} statement", token.text))?;
                cursor.skip_block(&name.text, &format!("{} {}", token.text, name.text))?;
            }
            "UNITS"
            | "PROPERTYDEFINITIONS"
            | "SPACING"
            | "IRDROP"
            | "NOISETABLE"
            | "CORRECTIONTABLE" => {
                cursor.skip_block(&keyword(token), &token.text)?;
            }
            "BEGINEXT" => loop {
                if keyword(cursor.next("BEGINEXT")?) == "ENDEXT" {
                    break;
                }
            },
            "END" => {
                if cursor.peek().is_some_and(|next| keyword(next) == "LIBRARY") {
                    break;
                }
                bail!("garbled LEF {origin}: stray END on line {}", token.line);
            }
            _ => {
                cursor.position -= 1;
                cursor.statement("a library statement")?;
            }
        }
    }
    Ok(macros)
}

fn read_macro(cursor: &mut Cursor, name: &str) -> Result<LefMacro> {
    let context = format!("MACRO {name}");
    let mut lef_macro = LefMacro {
        name: name.to_string(),
        class: String::new(),
        size: None,
        pins: BTreeMap::new(),
    };

    loop {
        let token = cursor.next(&context)?;
        match keyword(token).as_str() {
            "END" => {
                let closer = cursor.next(&context)?;
                if closer.text != name {
                    bail!(
                        "garbled LEF {}: MACRO {name} is closed by END {} on line {}",
                        cursor.origin,
                        closer.text,
                        closer.line
                    );
                }
                return Ok(lef_macro);
            }
            "PIN" => {
                let pin = cursor.next(&context)?;
                let shapes = read_pin(cursor, &pin.text, &context)?;
                lef_macro
                    .pins
                    .entry(pin.text.clone())
                    .or_default()
                    .extend(shapes);
            }
            "OBS" | "DENSITY" => skip_until_end(cursor, &context)?,
            "CLASS" => {
                let words = cursor.statement(&context)?;
                lef_macro.class = words
                    .iter()
                    .map(|word| keyword(word))
                    .collect::<Vec<_>>()
                    .join(" ");
            }
            "SIZE" => {
                let words = cursor.statement(&context)?;
                if words.len() != 3 || keyword(words[1]) != "BY" {
                    bail!(
                        "garbled LEF {}: SIZE of MACRO {name} on line {} is not \"SIZE w BY h ;\"",
                        cursor.origin,
                        token.line
                    );
                }
                lef_macro.size = Some([words[0].clone(), words[2].clone()]);
            }
            _ => {
                cursor.statement(&context)?;
            }
        }
    }
}

fn read_pin(cursor: &mut Cursor, pin: &str, macro_context: &str) -> Result<Vec<Shape>> {
    let context = format!("PIN {pin} of {macro_context}");
    let mut shapes = Vec::new();

    loop {
        let token = cursor.next(&context)?;
        match keyword(token).as_str() {
            "END" => {
                let closer = cursor.next(&context)?;
                if closer.text != pin {
                    bail!(
                        "garbled LEF {}: PIN {pin} is closed by END {} on line {}",
                        cursor.origin,
                        closer.text,
                        closer.line
                    );
                }
                return Ok(shapes);
            }
            "PORT" => read_port(cursor, &mut shapes, &context)?,
            _ => {
                cursor.statement(&context)?;
            }
        }
    }
}

fn read_port(cursor: &mut Cursor, shapes: &mut Vec<Shape>, context: &str) -> Result<()> {
    let mut layer = String::new();

    loop {
        let token = cursor.next(context)?;
        match keyword(token).as_str() {
            "END" => return Ok(()),
            "LAYER" => {
                let words = cursor.statement(context)?;
                layer = words
                    .first()
                    .map(|word| word.text.clone())
                    .unwrap_or_default();
            }
            "RECT" | "POLYGON" => {
                let words = cursor.statement(context)?;
                let mut numbers: &[&Token] = &words;
                if numbers.first().is_some_and(|word| keyword(word) == "MASK") {
                    numbers = numbers.get(2..).unwrap_or(&[]);
                }
                if numbers.iter().any(|word| keyword(word) == "ITERATE") {
                    bail!(
                        "{} ITERATE on line {} in {context} is not supported",
                        token.text,
                        token.line
                    );
                }
                let complete = if keyword(token) == "RECT" {
                    numbers.len() == 4
                } else {
                    numbers.len() >= 6 && numbers.len().is_multiple_of(2)
                };
                if !complete {
                    bail!(
                        "garbled LEF {}: {} on line {} in {context} has {} coordinates",
                        cursor.origin,
                        token.text,
                        token.line,
                        numbers.len()
                    );
                }
                // Polygon vertices count toward the span like rectangle corners
                shapes.push(Shape {
                    layer: layer.clone(),
                    xs: numbers
                        .iter()
                        .step_by(2)
                        .map(|word| (*word).clone())
                        .collect(),
                });
            }
            _ => {
                cursor.statement(context)?;
            }
        }
    }
}

fn skip_until_end(cursor: &mut Cursor, context: &str) -> Result<()> {
    loop {
        if cursor.peek().is_some_and(|token| keyword(token) == "END") {
            cursor.position += 1;
            return Ok(());
        }
        cursor.statement(context)?;
    }
}

// NUMBERS

fn to_nm(token: &Token, origin: &str) -> Result<i64> {
    let garbled = || {
        anyhow::anyhow!(
            "garbled number \"{}\" on line {} of {origin}",
            token.text,
            token.line
        )
    };
    let micrometres: f64 = token.text.parse().map_err(|_| garbled())?;
    if !micrometres.is_finite() || micrometres.abs() > 1e9 {
        return Err(garbled());
    }
    Ok((micrometres * 1000.0).round() as i64)
}

#[cfg(test)]
mod tests {
    use super::*;
    use std::path::PathBuf;

    fn kit_lef() -> String {
        let root = std::env::var("PDK_ROOT").expect("PDK_ROOT must name the installed PDK");
        let path = PathBuf::from(root).join("ihp-sg13g2/libs.ref/sg13g2_io/lef/sg13g2_io.lef");
        std::fs::read_to_string(&path).unwrap()
    }

    fn case(name: &str) -> String {
        let path =
            PathBuf::from(concat!(env!("CARGO_MANIFEST_DIR"), "/../../tests/cases")).join(name);
        std::fs::read_to_string(&path).unwrap()
    }

    #[test]
    fn kit_pad_pitch() {
        assert_eq!(pad_pitch_nm(&kit_lef(), "sg13g2_io.lef").unwrap(), 80000);
    }

    #[test]
    fn kit_p2c_span() {
        let lef = kit_lef();
        assert_eq!(
            pin_layer_span_nm(&lef, "sg13g2_IOPadIn", "p2c", "Metal2").unwrap(),
            (39830, 40120)
        );
        assert_eq!(
            pin_span_nm(&lef, "sg13g2_IOPadIn", "p2c").unwrap(),
            (39725, 40225)
        );
    }

    #[test]
    fn missing_macro_pin_and_layer_fail() {
        let lef = kit_lef();
        assert!(pin_span_nm(&lef, "sg13g2_NoSuchPad", "p2c")
            .unwrap_err()
            .to_string()
            .contains("sg13g2_NoSuchPad"));
        assert!(pin_span_nm(&lef, "sg13g2_IOPadIn", "c2p")
            .unwrap_err()
            .to_string()
            .contains("c2p"));
        assert!(pin_layer_span_nm(&lef, "sg13g2_IOPadIn", "p2c", "Metal5").is_err());
    }

    #[test]
    fn disagreeing_pads_fail() {
        let message = pad_pitch_nm(&case("pads_disagree.lef"), "pads_disagree.lef")
            .unwrap_err()
            .to_string();
        assert!(message.contains("pad_in_a"), "{message}");
        assert!(message.contains("pad_out_b"), "{message}");
        assert!(!message.contains("pad_fill"), "{message}");
    }

    #[test]
    fn spacers_and_corners_only_fail() {
        assert!(pad_pitch_nm(&case("pads_missing.lef"), "pads_missing.lef").is_err());
    }

    #[test]
    fn odd_spacers_and_corners_are_not_read() {
        assert_eq!(
            pad_pitch_nm(&case("pads_odd_spacers.lef"), "pads_odd_spacers.lef").unwrap(),
            60000
        );
    }

    #[test]
    fn garbled_size_fails() {
        let message = pad_pitch_nm(&case("pads_garbled_size.lef"), "pads_garbled_size.lef")
            .unwrap_err()
            .to_string();
        assert!(message.contains("garbled number \"6O.000\""), "{message}");
    }
}
