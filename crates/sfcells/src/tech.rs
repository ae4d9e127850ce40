use anyhow::{ensure, Result};
use sfgeom::rules::RuleTable;

/// Rule values the generators draw to, read from the kit's rule file by the kit's names.
pub struct Tech {
    pub grid: i64,
    pub active_space: i64,
    pub gate_endcap: i64,
    pub gate_space: i64,
    pub poly_to_active: i64,
    pub cont: i64,
    pub cont_space: i64,
    pub cont_in_active: i64,
    pub cont_in_poly: i64,
    pub poly_cont_to_active: i64,
    pub cont_to_gate: i64,
    pub m1_width: i64,
    pub m1_space: i64,
    pub m1_wide_space: i64,
    pub m1_end: i64,
    /// Least Metal1 area (M1_d), in square nanometres.
    pub m1_area: i64,
    pub via1: i64,
    pub via1_space: i64,
    /// Via1 space in a single row or column of cuts, where V1_b1 does not apply.
    pub via1_line_space: i64,
    pub via1_end: i64,
    pub mn_width: i64,
    pub mn_space: i64,
    pub mn_wide_space: i64,
    pub via2: i64,
    pub via2_space: i64,
    pub via2_end: i64,
    pub nwell_space: i64,
    pub psd_space: i64,
    /// Poly finger pitch of every MOS, wider than the rules need so that a Via1 fits every strip.
    pub finger_pitch: i64,
    /// Width of a source or drain strip of Metal1, a Via1 with its end enclosure on both sides.
    pub strip: i64,
    /// Height of a Metal2 track, a Via1 with its end enclosure.
    pub track: i64,
}

pub const FINGER_PITCH: i64 = 600;

impl Tech {
    pub fn new(rules: &RuleTable) -> Result<Tech> {
        let biggest = |names: &[&str]| -> Result<i64> {
            let mut value = 0;
            for name in names {
                value = value.max(rules.nm(name)?);
            }
            Ok(value)
        };
        let via1 = rules.nm("V1_a")?;
        let via1_end = rules.nm("V1_c1")?;
        let tech = Tech {
            grid: rules.grid_nm()?,
            active_space: rules.nm("Act_b")?,
            gate_endcap: rules.nm("Gat_c")?,
            gate_space: rules.nm("Gat_b")?,
            poly_to_active: rules.nm("Gat_d")?,
            cont: rules.nm("Cnt_a")?,
            cont_space: biggest(&["Cnt_b", "Cnt_b1"])?,
            cont_in_active: rules.nm("Cnt_c")?,
            cont_in_poly: rules.nm("Cnt_d")?,
            poly_cont_to_active: rules.nm("Cnt_e")?,
            cont_to_gate: rules.nm("Cnt_f")?,
            m1_width: rules.nm("M1_a")?,
            m1_space: rules.nm("M1_b")?,
            m1_wide_space: rules.nm("M1_e")?,
            m1_end: rules.nm("M1_c1")?,
            m1_area: (rules.um("M1_d")? * 1e6).round() as i64,
            via1,
            via1_space: biggest(&["V1_b", "V1_b1"])?,
            via1_line_space: rules.nm("V1_b")?,
            via1_end,
            mn_width: rules.nm("Mn_a")?,
            mn_space: rules.nm("Mn_b")?,
            mn_wide_space: rules.nm("Mn_e")?,
            via2: rules.nm("Vn_a")?,
            via2_space: biggest(&["Vn_b", "Vn_b1"])?,
            via2_end: rules.nm("Vn_c1")?,
            nwell_space: rules.nm("NW_b")?,
            psd_space: rules.nm("pSD_b")?,
            finger_pitch: FINGER_PITCH,
            strip: via1 + 2 * via1_end,
            track: via1 + 2 * via1_end,
        };

        // PITCH AGAINST THE RULES
        let gate = rules.nm("Gat_a")?;
        ensure!(
            tech.finger_pitch >= gate + 2 * tech.cont_to_gate + tech.cont,
            "finger pitch {} nm is too small for Gat_a, Cnt_f and Cnt_a",
            tech.finger_pitch
        );
        ensure!(
            tech.finger_pitch >= tech.strip + tech.m1_space,
            "finger pitch {} nm leaves less than M1_b between strips",
            tech.finger_pitch
        );
        ensure!(tech.strip < rules.nm("M1_e_w")?, "source and drain strips would count as wide Metal1");
        Ok(tech)
    }

    pub fn snap(&self, value: i64) -> i64 {
        (value + self.grid / 2).div_euclid(self.grid) * self.grid
    }

    /// The value rounded up to the grid.
    pub fn ceil(&self, value: i64) -> i64 {
        (value + self.grid - 1).div_euclid(self.grid) * self.grid
    }
}
