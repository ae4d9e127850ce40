use std::collections::BTreeMap;
use std::fs;
use std::path::Path;

use anyhow::{bail, Context, Result};

#[derive(Debug, Clone)]
pub struct LayerTable {
    origin: String,
    numbers: BTreeMap<String, (i16, i16)>,
}

#[derive(Default)]
struct Entry {
    name: Option<String>,
    source: Option<String>,
}

impl LayerTable {
    pub fn load(path: &Path) -> Result<LayerTable> {
        let text = fs::read_to_string(path)
            .with_context(|| format!("cannot read layer file {}", path.display()))?;
        LayerTable::parse(&text, &path.display().to_string())
    }

    pub fn parse(text: &str, origin: &str) -> Result<LayerTable> {
        let mut numbers: BTreeMap<String, (i16, i16)> = BTreeMap::new();
        let mut open: Vec<(String, Option<Entry>)> = Vec::new();
        let mut entries = 0;
        let mut rest = text;

        while let Some(start) = rest.find('<') {
            let text_before = &rest[..start];
            rest = &rest[start..];

            // MARKUP OTHER THAN ELEMENTS
            if let Some(skipped) = skip_markup(rest) {
                let Some(after) = skipped else {
                    bail!("garbled layer file {origin}: unterminated comment or declaration");
                };
                rest = after;
                continue;
            }

            let Some(end) = rest.find('>') else {
                bail!("garbled layer file {origin}: unterminated tag");
            };
            let tag = &rest[1..end];
            rest = &rest[end + 1..];

            // CLOSING TAG
            if let Some(closing) = tag.strip_prefix('/') {
                let closing = closing.trim();
                let Some((element, entry)) = open.pop() else {
                    bail!("garbled layer file {origin}: </{closing}> closes nothing");
                };
                if element != closing {
                    bail!("garbled layer file {origin}: <{element}> is closed by </{closing}>");
                }
                if let Some(value) = open.last_mut().and_then(|(_, parent)| parent.as_mut()) {
                    let content = decode(text_before.trim());
                    match element.as_str() {
                        "name" => value.name = Some(content),
                        "source" => value.source = Some(content),
                        _ => {}
                    }
                }
                if let Some(entry) = entry {
                    entries += 1;
                    record(&mut numbers, entry, origin)?;
                }
                continue;
            }

            // OPENING TAG
            let element = tag
                .trim_end_matches('/')
                .split_whitespace()
                .next()
                .unwrap_or("")
                .to_string();
            if element.is_empty() {
                bail!("garbled layer file {origin}: empty tag");
            }
            if tag.ends_with('/') {
                if element == "properties" || element == "group-members" {
                    entries += 1;
                }
                continue;
            }
            let entry = match element.as_str() {
                "properties" | "group-members" => Some(Entry::default()),
                _ => None,
            };
            open.push((element, entry));
        }

        if let Some((element, _)) = open.last() {
            bail!("garbled layer file {origin}: <{element}> is not closed");
        }
        if entries == 0 {
            bail!("garbled layer file {origin}: no layer properties found");
        }
        if numbers.is_empty() {
            bail!("garbled layer file {origin}: no layer has both a name and a source");
        }
        Ok(LayerTable {
            origin: origin.to_string(),
            numbers,
        })
    }

    pub fn origin(&self) -> &str {
        &self.origin
    }

    pub fn get(&self, layer: &str, purpose: &str) -> Result<(i16, i16)> {
        let name = format!("{layer}.{purpose}");
        match self.numbers.get(&name) {
            Some(&numbers) => Ok(numbers),
            None => bail!(
                "layer {name} is not in the kit's layer file {}",
                self.origin
            ),
        }
    }
}

// Returns None when `rest` does not start with a comment, declaration or
// processing instruction, and Some(None) when one starts but never ends.
fn skip_markup(rest: &str) -> Option<Option<&str>> {
    let (opener, closer) = if rest.starts_with("<!--") {
        ("<!--", "-->")
    } else if rest.starts_with("<![CDATA[") {
        ("<![CDATA[", "]]>")
    } else if rest.starts_with("<?") {
        ("<?", "?>")
    } else if rest.starts_with("<!") {
        ("<!", ">")
    } else {
        return None;
    };
    let body = &rest[opener.len()..];
    Some(body.find(closer).map(|end| &body[end + closer.len()..]))
}

fn decode(text: &str) -> String {
    text.replace("&lt;", "<")
        .replace("&gt;", ">")
        .replace("&quot;", "\"")
        .replace("&apos;", "'")
        .replace("&amp;", "&")
}

fn record(numbers: &mut BTreeMap<String, (i16, i16)>, entry: Entry, origin: &str) -> Result<()> {
    let (Some(name), Some(source)) = (entry.name, entry.source) else {
        return Ok(());
    };
    if name.is_empty() {
        return Ok(());
    }

    // Group headers carry wildcard sources such as */*@* and draw nothing
    let Some(pair) = layer_datatype(&source, &name, origin)? else {
        return Ok(());
    };

    if let Some(&previous) = numbers.get(&name) {
        if previous != pair {
            bail!(
                "garbled layer file {origin}: {name} is given as both {}/{} and {}/{}",
                previous.0,
                previous.1,
                pair.0,
                pair.1
            );
        }
    }
    numbers.insert(name, pair);
    Ok(())
}

// KLayout sources read "[name] [layer/datatype][@view] [transformation]"
fn layer_datatype(source: &str, name: &str, origin: &str) -> Result<Option<(i16, i16)>> {
    let layer_part = source.split('@').next().unwrap_or("");
    let Some(token) = layer_part
        .split(|c: char| c.is_whitespace() || c == '(' || c == ')')
        .find(|token| token.contains('/'))
    else {
        return Ok(None);
    };
    let (layer, datatype) = token.split_once('/').unwrap_or((token, ""));
    if layer.contains('*') || datatype.contains('*') {
        return Ok(None);
    }

    let parse = |number: &str| -> Result<i16> {
        number
            .trim()
            .parse::<i16>()
            .with_context(|| format!("garbled layer file {origin}: {name} has source \"{source}\""))
    };
    let pair = (parse(layer)?, parse(datatype)?);
    if pair.0 < 0 || pair.1 < 0 {
        bail!("garbled layer file {origin}: {name} has source \"{source}\"");
    }
    Ok(Some(pair))
}

#[cfg(test)]
mod tests {
    use super::*;
    use std::path::PathBuf;

    fn kit_layers() -> LayerTable {
        let root = std::env::var("PDK_ROOT").expect("PDK_ROOT must name the installed PDK");
        let path = PathBuf::from(root).join("ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp");
        LayerTable::load(&path).unwrap()
    }

    fn case(name: &str) -> PathBuf {
        PathBuf::from(concat!(env!("CARGO_MANIFEST_DIR"), "/../../tests/cases")).join(name)
    }

    #[test]
    fn known_layers_read_from_kit() {
        let layers = kit_layers();
        assert_eq!(layers.get("Metal2", "pin").unwrap(), (10, 2));
        assert_eq!(layers.get("Activ", "drawing").unwrap(), (1, 0));
    }

    #[test]
    fn absent_layer_is_named() {
        let layers = kit_layers();
        let message = layers.get("Metal9", "pin").unwrap_err().to_string();
        assert!(message.contains("Metal9.pin"), "{message}");
    }

    #[test]
    fn grouped_and_suffixed_sources_read() {
        let layers = LayerTable::load(&case("grouped_layers.lyp")).unwrap();
        assert_eq!(layers.get("Metal1", "drawing").unwrap(), (8, 0));
        assert_eq!(layers.get("Metal2", "pin").unwrap(), (10, 2));
        assert_eq!(layers.get("Via1", "drawing").unwrap(), (19, 0));
        assert!(layers.get("Metals", "group").is_err());
    }

    #[test]
    fn empty_file_fails() {
        let message = LayerTable::parse("", "inline").unwrap_err().to_string();
        assert!(message.contains("garbled layer file inline"), "{message}");
    }

    #[test]
    fn garbled_file_fails() {
        let message = LayerTable::load(&case("garbled_layers.lyp"))
            .unwrap_err()
            .to_string();
        assert!(message.contains("garbled layer file"), "{message}");
        assert!(message.contains("garbled_layers.lyp"), "{message}");
    }
}
