// Admission record: the judge's verdict on every arc of every method

use anyhow::{Context, Result, bail};
use crate::table::Form;
use serde::{Deserialize, Serialize};
use std::collections::BTreeMap;
use std::path::{Path, PathBuf};

#[derive(Clone, Copy, Debug, PartialEq, Eq, PartialOrd, Ord, Serialize, Deserialize)]
pub enum Method {
    A,
    B,
    C,
}

impl Method {
    pub const ALL: [Method; 3] = [Method::A, Method::B, Method::C];

    pub fn name(self) -> &'static str {
        match self {
            Method::A => "method_a",
            Method::B => "method_b",
            Method::C => "method_c",
        }
    }

    pub fn title(self) -> &'static str {
        match self {
            Method::A => "A (alpha-power)",
            Method::B => "B (linear in T)",
            Method::C => "C (model card)",
        }
    }

    pub fn path(self, out: &Path) -> PathBuf {
        out.join("fit").join(format!("{}.json", self.name()))
    }

    pub fn library_name(self, corner: &str) -> String {
        format!("valley_{}__{corner}", self.name())
    }
}

// an arc is admitted when its worst point lies within this share of the bound
pub const ADMISSION_SHARE: f64 = 0.8;

// one arc of one method at one held-out corner
#[derive(Clone, Debug, PartialEq, Serialize, Deserialize)]
pub struct Verdict {
    pub method: Method,
    pub corner: String,
    pub vdd: f64,
    pub cell: String,
    pub full_name: String,
    pub arc: String,
    pub points: usize,
    // judged points within the bound
    pub within: usize,
    // judged points and those within the bound, by table
    pub counts: BTreeMap<Form, (usize, usize)>,
    // None where the arc has no prediction
    pub worst_share: Option<f64>,
    pub worst_percent: Option<f64>,
    pub worst: String,
}

impl Verdict {
    pub fn admitted(&self) -> bool {
        self.worst_share.is_some_and(|share| share <= ADMISSION_SHARE)
    }

    pub fn key(&self) -> String {
        row_key(self.method, &self.full_name, &self.arc, &self.corner)
    }

    // the figure that the arc's row must state
    pub fn figure(&self) -> String {
        self.worst_share.map_or("no prediction".to_string(), |share| format!("{share:.2} of the bound"))
    }
}

pub fn row_key(method: Method, full_name: &str, arc: &str, corner: &str) -> String {
    format!("valley:{}:{full_name}/{arc}/{corner}", method.name())
}

pub fn admission_path(out: &Path) -> PathBuf {
    out.join("judge/admission.json")
}

#[derive(Clone, Debug, Serialize, Deserialize)]
pub struct Admission {
    pub run: String,
    pub verdicts: Vec<Verdict>,
}

impl Admission {
    pub fn read(out: &Path, run: &str) -> Result<Admission> {
        let path = admission_path(out);
        let found: Admission = crate::files::read_json(&path).with_context(|| format!("run the judge first ({} is missing or garbled)", path.display()))?;
        if found.run != run {
            bail!("{} judged run {}, and the tables are of run {run}; run the fit and the judge again", path.display(), found.run);
        }
        Ok(found)
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    fn verdict() -> Verdict {
        Verdict {
            method: Method::B,
            corner: "tt_045C_1v80".into(),
            vdd: 1.8,
            cell: "nand2_1".into(),
            full_name: "sky130_fd_sc_hd__nand2_1".into(),
            arc: "A_Y_neg".into(),
            points: 1,
            within: 1,
            counts: [(Form::CellRise, (1, 1))].into(),
            worst_share: Some(0.6),
            worst_percent: Some(3.0),
            worst: "cell_rise grid point at slew 0.1000 ns, load 1.0000 fF: 103.00 ps against 100.00 ps (+3.00%)".into(),
        }
    }

    #[test]
    fn a_missing_garbled_or_stale_admission_fails() {
        let folder = tempfile::tempdir().unwrap();
        let root = folder.path();
        assert!(Admission::read(root, "sample-1").unwrap_err().to_string().contains("run the judge first"));
        let admission = Admission { run: "sample-1".into(), verdicts: vec![verdict()] };
        crate::files::write_json(&admission_path(root), &admission).unwrap();
        assert_eq!(Admission::read(root, "sample-1").unwrap().verdicts, admission.verdicts);
        assert!(Admission::read(root, "sample-2").unwrap_err().to_string().contains("run the fit and the judge again"));
        let text = std::fs::read_to_string(admission_path(root)).unwrap();
        std::fs::write(admission_path(root), &text[..text.len() / 2]).unwrap();
        assert!(Admission::read(root, "sample-1").is_err());
    }
}
