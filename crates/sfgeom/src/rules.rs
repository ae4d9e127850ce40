use std::collections::BTreeMap;
use std::fs;
use std::path::Path;

use anyhow::{anyhow, bail, Context, Result};
use serde_json::Value;

#[derive(Debug, Clone)]
pub struct RuleTable {
    origin: String,
    values: BTreeMap<String, Value>,
}

impl RuleTable {
    pub fn load(path: &Path) -> Result<RuleTable> {
        let text = fs::read_to_string(path)
            .with_context(|| format!("cannot read rule file {}", path.display()))?;
        RuleTable::parse(&text, &path.display().to_string())
    }

    pub fn parse(text: &str, origin: &str) -> Result<RuleTable> {
        let document: Value = serde_json::from_str(text)
            .map_err(|error| anyhow!("garbled rule file {origin}: not valid JSON ({error})"))?;
        let Some(rules) = document.get("drc_rules").and_then(Value::as_object) else {
            bail!("garbled rule file {origin}: no \"drc_rules\" object");
        };
        if rules.is_empty() {
            bail!("garbled rule file {origin}: \"drc_rules\" is empty");
        }

        // A value that is not a number is reported only when its rule is read,
        // because the kit ships a placeholder ("LBE_h": "No value").
        let values = rules
            .iter()
            .map(|(name, value)| (name.clone(), value.clone()))
            .collect();
        Ok(RuleTable {
            origin: origin.to_string(),
            values,
        })
    }

    pub fn origin(&self) -> &str {
        &self.origin
    }

    pub fn um(&self, name: &str) -> Result<f64> {
        let Some(value) = self.values.get(name) else {
            bail!("rule {name} is not in the kit's rule file {}", self.origin);
        };
        match value.as_f64() {
            Some(number) if number.is_finite() => Ok(number),
            _ => bail!(
                "garbled rule file {}: rule {name} is {value}, not a number",
                self.origin
            ),
        }
    }

    pub fn nm(&self, name: &str) -> Result<i64> {
        let micrometres = self.um(name)?;
        let nanometres = (micrometres * 1000.0).round();
        if nanometres.abs() > 1e15 {
            bail!(
                "garbled rule file {}: rule {name} = {micrometres} um is out of range",
                self.origin
            );
        }
        Ok(nanometres as i64)
    }

    pub fn grid_nm(&self) -> Result<i64> {
        let grid = self.nm("grid")?;
        if grid <= 0 {
            bail!(
                "garbled rule file {}: grid {} um does not round to a positive number of nm",
                self.origin,
                self.um("grid")?
            );
        }
        Ok(grid)
    }
}

#[cfg(test)]
mod tests {
    use super::*;
    use std::path::PathBuf;

    fn kit_rules() -> PathBuf {
        let root = std::env::var("PDK_ROOT").expect("PDK_ROOT must name the installed PDK");
        PathBuf::from(root)
            .join("ihp-sg13g2/libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json")
    }

    fn case(name: &str) -> PathBuf {
        PathBuf::from(concat!(env!("CARGO_MANIFEST_DIR"), "/../../tests/cases")).join(name)
    }

    #[test]
    fn known_rules_read_from_kit() {
        let rules = RuleTable::load(&kit_rules()).unwrap();
        assert_eq!(rules.nm("Mn_b").unwrap(), 210);
        assert_eq!(rules.nm("pSD_b").unwrap(), 310);
        assert_eq!(rules.grid_nm().unwrap(), 5);
    }

    #[test]
    fn absent_rule_is_named() {
        let rules = RuleTable::load(&kit_rules()).unwrap();
        let message = rules.nm("M2_b").unwrap_err().to_string();
        assert!(message.contains("M2_b"), "{message}");
        assert!(message.contains("sg13g2_tech_default.json"), "{message}");
    }

    #[test]
    fn placeholder_rule_fails_on_use() {
        let rules = RuleTable::load(&kit_rules()).unwrap();
        let message = rules.um("LBE_h").unwrap_err().to_string();
        assert!(message.contains("garbled rule file"), "{message}");
        assert!(message.contains("LBE_h"), "{message}");
    }

    #[test]
    fn missing_file_fails() {
        let path = case("no_such_rules.json");
        let message = RuleTable::load(&path).unwrap_err().to_string();
        assert!(message.contains("no_such_rules.json"), "{message}");
    }

    #[test]
    fn garbled_file_fails() {
        let path = case("garbled_rules.json");
        let message = RuleTable::load(&path).unwrap_err().to_string();
        assert!(message.contains("garbled rule file"), "{message}");
        assert!(message.contains("garbled_rules.json"), "{message}");
    }

    #[test]
    fn json_without_rules_fails() {
        let message = RuleTable::parse(r#"{"rules": {"NW_a": 0.62}}"#, "inline")
            .unwrap_err()
            .to_string();
        assert!(message.contains("garbled rule file inline"), "{message}");
    }
}
