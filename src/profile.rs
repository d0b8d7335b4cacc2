// Run profiles

use anyhow::{Context, Result, bail};
use serde::{Deserialize, Serialize};
use std::path::{Path, PathBuf};

#[derive(Clone, Debug, Deserialize, Serialize)]
#[serde(deny_unknown_fields)]
pub struct Profile {
    pub name: String,
    pub kit: String,
    pub library: String,
    pub process: String,
    pub cells: Vec<String>,
    pub supplies: Vec<f64>,
    pub kit_corners: Vec<String>,
    pub temperatures: Temperatures,
    // a plan made before the key existed reads as naming no design
    #[serde(default)]
    pub designs: Designs,
    #[serde(default)]
    pub study: StudyOptions,
}

// points at which the study report interpolates every table of the profile
#[derive(Clone, Debug, Default, Deserialize, Serialize)]
#[serde(deny_unknown_fields)]
pub struct StudyOptions {
    #[serde(default)]
    pub requests: Vec<StudyRequest>,
}

#[derive(Clone, Debug, Deserialize, Serialize)]
#[serde(deny_unknown_fields)]
pub struct StudyRequest {
    // degrees Celsius and volts
    pub temperature: f64,
    pub supply: f64,
}

#[derive(Clone, Debug, Deserialize, Serialize)]
#[serde(deny_unknown_fields)]
pub struct Temperatures {
    pub fit: Vec<f64>,
    pub held_out: Vec<f64>,
    pub fine_step: f64,
}

// designs that the paths stage maps, relative to the project's root
#[derive(Clone, Debug, Default, Deserialize, Serialize)]
#[serde(deny_unknown_fields)]
pub struct Designs {
    #[serde(default)]
    pub map: Option<PathBuf>,
}

#[derive(Clone, Debug, PartialEq, Serialize, Deserialize)]
pub struct Corner {
    pub name: String,
    pub process: String,
    pub vdd: f64,
    pub temp: f64,
}

impl Corner {
    pub fn new(process: &str, vdd: f64, temp: f64) -> Corner {
        Corner { name: corner_name(process, vdd, temp), process: process.to_string(), vdd, temp }
    }
}

// the kit's pattern: tt_n40C_1v20
pub fn corner_name(process: &str, vdd: f64, temp: f64) -> String {
    let degrees = temp.round() as i64;
    let temperature = if degrees < 0 { format!("n{:02}", -degrees) } else { format!("{degrees:03}") };
    let centivolts = (vdd * 100.0).round() as i64;
    format!("{process}_{temperature}C_{}v{:02}", centivolts / 100, centivolts % 100)
}

impl Profile {
    pub fn read(path: &Path) -> Result<Profile> {
        let text = std::fs::read_to_string(path).with_context(|| format!("cannot read the profile {}", path.display()))?;
        let profile: Profile = toml::from_str(&text).with_context(|| format!("cannot read the profile {}", path.display()))?;
        profile.check()?;
        Ok(profile)
    }

    pub fn check(&self) -> Result<()> {
        if self.cells.is_empty() || self.supplies.is_empty() || self.temperatures.fit.is_empty() {
            bail!("profile {}: cells, supplies and fit temperatures must not be empty", self.name);
        }
        if !["tt", "ss", "ff", "sf", "fs"].contains(&self.process.as_str()) {
            bail!("profile {}: process {} is not one of tt, ss, ff, sf, fs", self.name, self.process);
        }
        if self.supplies.iter().any(|vdd| !(*vdd > 0.0 && *vdd < 3.0)) {
            bail!("profile {}: a supply lies outside 0 to 3 V: {:?}", self.name, self.supplies);
        }
        let mut temperatures = self.temperatures();
        let count = temperatures.len();
        temperatures.dedup();
        if temperatures.len() != count {
            bail!("profile {}: a temperature is listed both in fit and in held_out", self.name);
        }
        // the temperature coefficient at 25 C takes the fine sweep a step either side
        if !(self.temperatures.fine_step > 0.0 && self.temperatures.fine_step <= 65.0) {
            bail!("profile {}: fine_step must lie above 0 and at most 65 C, so that 25 C and a step either side lie in -40 to 125 C", self.name);
        }
        if self.study.requests.iter().any(|request| !(request.temperature.is_finite() && request.supply > 0.0 && request.supply < 3.0)) {
            bail!("profile {}: a study request lies outside 0 to 3 V or has no temperature", self.name);
        }
        Ok(())
    }

    // every simulated temperature, coldest first
    pub fn temperatures(&self) -> Vec<f64> {
        let mut all: Vec<f64> = self.temperatures.fit.iter().chain(&self.temperatures.held_out).copied().collect();
        all.sort_by(f64::total_cmp);
        all
    }

    pub fn corners(&self) -> Vec<Corner> {
        let mut corners = Vec::new();
        for vdd in &self.supplies {
            for temp in self.temperatures() {
                corners.push(Corner::new(&self.process, *vdd, temp));
            }
        }
        corners
    }

    // corners at which each grid cell's centre is simulated
    pub fn checked_corners(&self) -> Vec<Corner> {
        let coldest = self.temperatures()[0];
        self.corners()
            .into_iter()
            .filter(|corner| corner.temp == coldest || self.temperatures.held_out.contains(&corner.temp))
            .collect()
    }

    pub fn kit_root(&self) -> Result<PathBuf> {
        let root = std::env::var("PDK_ROOT").context("PDK_ROOT is not set")?;
        let kit = Path::new(&root).join(&self.kit);
        if !kit.is_dir() {
            bail!("kit {} is not installed under PDK_ROOT ({})", self.kit, root);
        }
        let library = kit.join("libs.ref").join(&self.library);
        if !library.is_dir() {
            bail!("kit {} has no cell library {}", self.kit, self.library);
        }
        Ok(kit)
    }

    pub fn full_name(&self, cell: &str) -> String {
        format!("{}__{cell}", self.library)
    }

    pub fn shipped_liberty(&self, corner: &str) -> Result<PathBuf> {
        let path = self.kit_root()?.join("libs.ref").join(&self.library).join("lib").join(format!("{}__{corner}.lib", self.library));
        if !path.is_file() {
            bail!("the kit ships no Liberty file for corner {corner}: {} is missing", path.display());
        }
        Ok(path)
    }

    pub fn layout(&self, cell: &str) -> Result<PathBuf> {
        let path = self.kit_root()?.join("libs.ref").join(&self.library).join("mag").join(format!("{}.mag", self.full_name(cell)));
        if !path.is_file() {
            bail!("the kit has no layout of {cell}: {} is missing", path.display());
        }
        Ok(path)
    }

    pub fn model_library(&self) -> Result<PathBuf> {
        let path = self.kit_root()?.join("libs.tech/combined/sky130.lib.spice");
        if !path.is_file() {
            bail!("the kit's device models are missing: {}", path.display());
        }
        Ok(path)
    }

    // the library file of either model tree; only the kit-gap stage loads the ngspice tree
    pub fn tree_library(&self, tree: crate::spice::Tree) -> Result<PathBuf> {
        if tree == crate::spice::Tree::Combined {
            return self.model_library();
        }
        let path = self.kit_root()?.join("libs.tech").join(tree.library());
        if !path.is_file() {
            bail!("the kit's {} model tree is missing: {}", tree.name(), path.display());
        }
        Ok(path)
    }

    // the FET subcircuits and model bins of the combined models
    pub fn fet_models(&self) -> Result<PathBuf> {
        let path = self.kit_root()?.join("libs.tech/combined/continuous/models_fet.spice");
        if !path.is_file() {
            bail!("the kit's FET models are missing: {}", path.display());
        }
        Ok(path)
    }

    pub fn magic_rc(&self) -> Result<PathBuf> {
        let path = self.kit_root()?.join("libs.tech/magic").join(format!("{}.magicrc", self.kit));
        if !path.is_file() {
            bail!("the kit's Magic start-up file is missing: {}", path.display());
        }
        Ok(path)
    }
}

// A needs two supplies: at one, three temperatures give two ratios for alpha, m and k over Vdd - Vt0
pub fn supplies_for_a(profile: &Profile) -> Result<()> {
    if profile.supplies.len() < 2 {
        bail!(
            "profile {}: method A cannot separate alpha, m and k at one supply ({:.2} V); give the profile two supplies or more",
            profile.name,
            profile.supplies.first().copied().unwrap_or(f64::NAN)
        );
    }
    Ok(())
}

#[cfg(test)]
mod tests {
    use super::*;

    fn sample() -> Profile {
        toml::from_str(include_str!("../profiles/sample.toml")).unwrap()
    }

    #[test]
    fn corner_names_follow_the_kit() {
        assert_eq!(corner_name("tt", 1.8, 25.0), "tt_025C_1v80");
        assert_eq!(corner_name("tt", 1.2, -40.0), "tt_n40C_1v20");
        assert_eq!(corner_name("ss", 1.28, -40.0), "ss_n40C_1v28");
        assert_eq!(corner_name("ff", 1.95, 100.0), "ff_100C_1v95");
        assert_eq!(corner_name("tt", 1.0, 5.0), "tt_005C_1v00");
    }

    #[test]
    fn sample_has_eight_corners_and_four_checked() {
        let profile = sample();
        profile.check().unwrap();
        assert_eq!(profile.corners().len(), 8);
        let checked: Vec<String> = profile.checked_corners().into_iter().map(|corner| corner.name).collect();
        assert_eq!(checked, ["tt_n40C_1v80", "tt_045C_1v80", "tt_n40C_1v20", "tt_045C_1v20"]);
    }

    #[test]
    fn a_wrong_kit_name_fails() {
        let mut profile = sample();
        profile.kit = "nokit".into();
        let error = profile.kit_root().unwrap_err().to_string();
        assert!(error.contains("nokit"), "{error}");
    }

    #[test]
    fn an_unknown_key_fails() {
        let text = include_str!("../profiles/sample.toml").replace("process = \"tt\"", "process = \"tt\"\nflavour = 1");
        assert!(toml::from_str::<Profile>(&text).is_err());
    }

    #[test]
    fn the_design_key_is_optional_and_checked() {
        let text = include_str!("../profiles/sample.toml");
        assert_eq!(sample().designs.map.as_deref(), Some(Path::new("designs/sample_map.v")));
        let without = text.replace("[designs]\nmap = \"designs/sample_map.v\"\n", "");
        assert!(toml::from_str::<Profile>(&without).unwrap().designs.map.is_none());
        let unknown = text.replace("map = ", "chain = \"designs/chain.v\"\nmap = ");
        assert!(toml::from_str::<Profile>(&unknown).is_err());
    }

    #[test]
    fn the_fine_step_must_leave_a_step_either_side_of_25_c() {
        let mut profile = sample();
        profile.temperatures.fine_step = 65.0;
        profile.check().unwrap();
        profile.temperatures.fine_step = 65.1;
        assert!(profile.check().unwrap_err().to_string().contains("fine_step"));
        profile.temperatures.fine_step = 0.0;
        assert!(profile.check().is_err());
    }

    #[test]
    fn study_requests_are_read_and_checked() {
        let profile = sample();
        let requests: Vec<(f64, f64)> = profile.study.requests.iter().map(|request| (request.temperature, request.supply)).collect();
        assert_eq!(requests, [(85.0, 1.5), (150.0, 1.8), (25.0, 1.0)]);
        let text = include_str!("../profiles/sample.toml");
        let garbled = text.replace("{ temperature = 85, supply = 1.50 }", "{ temperature = 85, volts = 1.50 }");
        assert!(toml::from_str::<Profile>(&garbled).is_err());
        let mut broken = sample();
        broken.study.requests[0].supply = 0.0;
        assert!(broken.check().is_err());
    }

    #[test]
    fn a_temperature_both_fitted_and_held_out_fails() {
        let mut profile = sample();
        profile.temperatures.held_out = vec![25.0];
        assert!(profile.check().is_err());
    }
}
