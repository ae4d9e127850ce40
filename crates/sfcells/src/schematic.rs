use std::path::Path;

use anyhow::{anyhow, bail, Context, Result};

/// One MOS instance of a hand-written schematic.
#[derive(Clone, Debug, PartialEq)]
pub struct Device {
    pub name: String,
    pub drain: String,
    pub gate: String,
    pub source: String,
    pub body: String,
    pub model: String,
    pub width: i64,
    pub length: i64,
    pub fingers: usize,
}

impl Device {
    pub fn finger_width(&self) -> i64 {
        self.width / self.fingers as i64
    }
}

#[derive(Clone, Debug)]
pub struct Schematic {
    pub name: String,
    pub ports: Vec<String>,
    pub devices: Vec<Device>,
}

fn metres_to_nm(text: &str) -> Result<i64> {
    let lower = text.to_ascii_lowercase();
    let (number, scale) = if let Some(value) = lower.strip_suffix('u') {
        (value, 1e3)
    } else if let Some(value) = lower.strip_suffix('n') {
        (value, 1.0)
    } else if let Some(value) = lower.strip_suffix('m') {
        (value, 1e6)
    } else {
        (lower.as_str(), 1e9)
    };
    let value: f64 = number.parse().map_err(|_| anyhow!("cannot read the length {text}"))?;
    Ok((value * scale).round() as i64)
}

impl Schematic {
    pub fn parse(text: &str, origin: &str) -> Result<Schematic> {
        // JOIN CONTINUATION LINES
        let mut lines: Vec<String> = Vec::new();
        for raw in text.lines() {
            let line = raw.trim();
            if line.is_empty() || line.starts_with('*') {
                continue;
            }
            if let Some(rest) = line.strip_prefix('+') {
                let Some(last) = lines.last_mut() else {
                    bail!("{origin}: a continuation line starts the file");
                };
                last.push(' ');
                last.push_str(rest.trim());
            } else {
                lines.push(line.to_string());
            }
        }

        let mut schematic: Option<Schematic> = None;
        for line in &lines {
            let words: Vec<&str> = line.split_whitespace().collect();
            let head = words[0].to_ascii_lowercase();
            if head == ".subckt" {
                if schematic.is_some() {
                    bail!("{origin}: more than one subcircuit");
                }
                if words.len() < 2 {
                    bail!("{origin}: .subckt without a name");
                }
                schematic = Some(Schematic {
                    name: words[1].to_string(),
                    ports: words[2..].iter().map(|word| word.to_string()).collect(),
                    devices: Vec::new(),
                });
            } else if head == ".ends" {
                continue;
            } else if head.starts_with('x') {
                let Some(current) = schematic.as_mut() else {
                    bail!("{origin}: instance {} outside a subcircuit", words[0]);
                };
                if words.len() < 6 {
                    bail!("{origin}: instance {} has too few nodes", words[0]);
                }
                let model = words[5].to_string();
                if !model.starts_with("sg13_") {
                    bail!("{origin}: instance {} of {model} is not a kit device", words[0]);
                }
                let mut width = None;
                let mut length = None;
                let mut fingers = 1usize;
                for parameter in &words[6..] {
                    let Some((key, value)) = parameter.split_once('=') else {
                        bail!("{origin}: cannot read {parameter} of {}", words[0]);
                    };
                    match key.to_ascii_lowercase().as_str() {
                        "w" => width = Some(metres_to_nm(value)?),
                        "l" => length = Some(metres_to_nm(value)?),
                        "ng" => {
                            fingers = value
                                .parse()
                                .map_err(|_| anyhow!("{origin}: ng={value} of {} is not a count", words[0]))?
                        }
                        "m" => bail!("{origin}: {} has m=, which our schematics never use", words[0]),
                        _ => {}
                    }
                }
                let (Some(width), Some(length)) = (width, length) else {
                    bail!("{origin}: {} lacks w or l", words[0]);
                };
                if fingers == 0 || width % fingers as i64 != 0 {
                    bail!("{origin}: {} has w={width} nm, not a whole number of nm per finger", words[0]);
                }
                current.devices.push(Device {
                    name: words[0].to_string(),
                    drain: words[1].to_string(),
                    gate: words[2].to_string(),
                    source: words[3].to_string(),
                    body: words[4].to_string(),
                    model,
                    width,
                    length,
                    fingers,
                });
            } else if head.starts_with('.') {
                continue;
            } else {
                bail!("{origin}: cannot read the line '{line}'");
            }
        }
        schematic.ok_or_else(|| anyhow!("{origin}: no .subckt"))
    }

    pub fn load(path: &Path) -> Result<Schematic> {
        let text = std::fs::read_to_string(path).with_context(|| format!("cannot read {}", path.display()))?;
        Schematic::parse(&text, &path.display().to_string())
    }

    pub fn device(&self, name: &str) -> Result<&Device> {
        self.devices
            .iter()
            .find(|device| device.name.eq_ignore_ascii_case(name))
            .ok_or_else(|| anyhow!("schematic {} has no device {name}", self.name))
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn reads_kit_style_instances() {
        let text = ".subckt demo A Y VDD VSS\nXMPD Y A VSS VSS sg13_lv_nmos w=8.8u l=0.13u ng=4\n.ends\n";
        let schematic = Schematic::parse(text, "demo").unwrap();
        let device = schematic.device("XMPD").unwrap();
        assert_eq!(device.width, 8800);
        assert_eq!(device.length, 130);
        assert_eq!(device.finger_width(), 2200);
        assert_eq!(schematic.ports, ["A", "Y", "VDD", "VSS"]);
    }

    #[test]
    fn refuses_multiplier_and_garbled_lines() {
        let text = ".subckt demo A Y VDD VSS\nXMPD Y A VSS VSS sg13_lv_nmos w=8.8u l=0.13u m=2\n.ends\n";
        assert!(Schematic::parse(text, "demo").is_err());
        assert!(Schematic::parse("garbage line\n", "demo").is_err());
        assert!(Schematic::parse("", "demo").is_err());
        let uneven = ".subckt demo A Y VDD VSS\nXMPD Y A VSS VSS sg13_lv_nmos w=1.001u l=0.13u ng=3\n.ends\n";
        assert!(Schematic::parse(uneven, "demo").is_err());
    }
}
