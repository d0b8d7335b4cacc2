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
    // a profile that fits and studies gives its temperatures; one that builds direct libraries only names its corners
    #[serde(default)]
    pub temperatures: Temperatures,
    #[serde(default)]
    pub corners: Vec<String>,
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

#[derive(Clone, Debug, Default, Deserialize, Serialize)]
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
    // left out of the plan when absent, so that the plan and run name of a profile without it stay as they were
    #[serde(default, skip_serializing_if = "Option::is_none")]
    pub register: Option<PathBuf>,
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

// a corner from its name in the kit's pattern, which must give the name back
pub fn parse_corner(name: &str) -> Result<Corner> {
    let garbled = || format!("{name:?} is not a corner name such as tt_n40C_1v20");
    let [process, temperature, supply] = name.split('_').collect::<Vec<_>>()[..] else { bail!(garbled()) };
    let degrees = temperature.strip_suffix('C').with_context(garbled)?;
    let temp: f64 = match degrees.strip_prefix('n') {
        Some(cold) => -cold.parse::<f64>().with_context(garbled)?,
        None => degrees.parse().with_context(garbled)?,
    };
    let (volts, hundredths) = supply.split_once('v').with_context(garbled)?;
    let vdd = volts.parse::<f64>().with_context(garbled)? + hundredths.parse::<f64>().with_context(garbled)? / 100.0;
    let vdd = (vdd * 100.0).round() / 100.0;
    let corner = Corner::new(process, vdd, temp);
    if corner.name != name {
        bail!(garbled());
    }
    Ok(corner)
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
        if self.cells.is_empty() || self.supplies.is_empty() {
            bail!("profile {}: cells and supplies must not be empty", self.name);
        }
        if !self.name.chars().all(|c| c.is_ascii_alphanumeric() || c == '-' || c == '_') || self.name.is_empty() {
            bail!("profile {:?}: a name holds letters, digits, - and _ only, since it names the build folder", self.name);
        }
        if !self.corners.is_empty() {
            return self.check_corners();
        }
        if self.temperatures.fit.is_empty() {
            bail!("profile {}: give fit temperatures, or name the corners of a profile that builds direct libraries only", self.name);
        }
        if !["tt", "ss", "ff", "sf", "fs"].contains(&self.process.as_str()) {
            bail!("profile {}: process {} is not one of tt, ss, ff, sf, fs", self.name, self.process);
        }
        if self.supplies.iter().any(|vdd| !(*vdd > 0.0 && *vdd < 3.0)) {
            bail!("profile {}: a supply lies outside 0 to 3 V: {:?}", self.name, self.supplies);
        }
        let mut temperatures: Vec<f64> = self.temperatures.fit.iter().chain(&self.temperatures.held_out).copied().collect();
        let count = temperatures.len();
        temperatures.sort_by(f64::total_cmp);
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

    // A profile of named corners: no temperature list, no study request, each corner of the profile's process at one
    // of its supplies, each once.
    fn check_corners(&self) -> Result<()> {
        let temperatures = &self.temperatures;
        if !(temperatures.fit.is_empty() && temperatures.held_out.is_empty() && temperatures.fine_step == 0.0 && self.study.requests.is_empty()) {
            bail!("profile {}: a profile that names its corners builds direct libraries only, so it takes no temperatures and no study", self.name);
        }
        let mut seen = Vec::new();
        for name in &self.corners {
            let corner = parse_corner(name).with_context(|| format!("profile {}", self.name))?;
            if corner.process != self.process {
                bail!("profile {}: corner {name} is not of the profile's process {}", self.name, self.process);
            }
            if !self.supplies.contains(&corner.vdd) {
                bail!("profile {}: corner {name} is at {:.2} V, which is not one of the supplies {:?}", self.name, corner.vdd, self.supplies);
            }
            if seen.contains(name) {
                bail!("profile {}: corner {name} is named twice", self.name);
            }
            seen.push(name.clone());
        }
        if let Some(vdd) = self.supplies.iter().find(|vdd| !self.corners().iter().any(|corner| corner.vdd == **vdd)) {
            bail!("profile {}: no corner is at the supply {vdd:.2} V", self.name);
        }
        Ok(())
    }

    // whether the profile fits the methods and runs the study, or builds direct libraries only
    pub fn studied(&self) -> bool {
        self.corners.is_empty()
    }

    // the stages that a profile of named corners does not run
    pub fn must_be_studied(&self, stage: &str) -> Result<()> {
        if !self.studied() {
            bail!("profile {} builds direct libraries only, at its named corners, and has no {stage} stage", self.name);
        }
        Ok(())
    }

    // every simulated temperature, coldest first
    pub fn temperatures(&self) -> Vec<f64> {
        let mut all: Vec<f64> = if self.studied() {
            self.temperatures.fit.iter().chain(&self.temperatures.held_out).copied().collect()
        } else {
            self.corners().iter().map(|corner| corner.temp).collect()
        };
        all.sort_by(f64::total_cmp);
        all.dedup();
        all
    }

    // every supply at every temperature, or the named corners, by supply as listed and then coldest first
    pub fn corners(&self) -> Vec<Corner> {
        let mut corners = Vec::new();
        if self.studied() {
            for vdd in &self.supplies {
                for temp in self.temperatures() {
                    corners.push(Corner::new(&self.process, *vdd, temp));
                }
            }
            return corners;
        }
        let named: Vec<Corner> = self.corners.iter().filter_map(|name| parse_corner(name).ok()).collect();
        for vdd in &self.supplies {
            let mut at: Vec<Corner> = named.iter().filter(|corner| corner.vdd == *vdd).cloned().collect();
            at.sort_by(|a, b| a.temp.total_cmp(&b.temp));
            corners.extend(at);
        }
        corners
    }

    // the coldest temperature that the profile runs at one supply
    pub fn coldest_at(&self, vdd: f64) -> Option<f64> {
        self.corners().iter().filter(|corner| corner.vdd == vdd).map(|corner| corner.temp).fold(None, |least: Option<f64>, temp| Some(least.map_or(temp, |least| least.min(temp))))
    }

    // corners at which each grid cell's centre is simulated: each supply's coldest, and every held-out corner
    pub fn checked_corners(&self) -> Vec<Corner> {
        self.corners()
            .into_iter()
            .filter(|corner| self.coldest_at(corner.vdd) == Some(corner.temp) || self.temperatures.held_out.contains(&corner.temp))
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

// Methods A and C need two supplies (the plan's Methods section): at one, three temperatures give method A two ratios for
// alpha, m and k over Vdd - Vt0
pub fn supplies_for_a(profile: &Profile) -> Result<()> {
    if profile.supplies.len() < 2 {
        bail!(
            "profile {}: methods A and C are fitted over two supplies or more, and method A cannot separate alpha, m and k at one supply ({:.2} V); give the profile two supplies or more",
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
    fn corner_names_are_read_back() {
        for name in ["tt_025C_1v80", "tt_n40C_1v20", "ss_100C_1v60", "tt_005C_1v00"] {
            assert_eq!(parse_corner(name).unwrap().name, name);
        }
        let cold = parse_corner("tt_n40C_1v20").unwrap();
        assert_eq!((cold.vdd, cold.temp), (1.2, -40.0));
        for garbled in ["tt_25C_1v80", "tt_025C_180", "tt_025_1v80", "tt_n40C_1v2", "tt_025C", ""] {
            assert!(parse_corner(garbled).is_err(), "{garbled}");
        }
    }

    fn named(corners: &[&str]) -> Profile {
        let mut profile = sample();
        profile.name = "named".into();
        profile.temperatures = Temperatures::default();
        profile.study = StudyOptions::default();
        profile.corners = corners.iter().map(|name| name.to_string()).collect();
        profile
    }

    #[test]
    fn named_corners_build_direct_libraries_only() {
        let profile = named(&["tt_n40C_1v20", "tt_025C_1v80"]);
        profile.check().unwrap();
        assert!(!profile.studied() && profile.must_be_studied("fit").is_err() && sample().must_be_studied("fit").is_ok());
        let corners: Vec<String> = profile.corners().into_iter().map(|corner| corner.name).collect();
        assert_eq!(corners, ["tt_025C_1v80", "tt_n40C_1v20"]);
        assert_eq!(profile.temperatures(), [-40.0, 25.0]);
        assert_eq!((profile.coldest_at(1.8), profile.coldest_at(1.2), profile.coldest_at(1.0)), (Some(25.0), Some(-40.0), None));
    }

    #[test]
    fn named_corners_off_the_supplies_twice_or_with_temperatures_fail() {
        named(&["tt_025C_1v80", "tt_n40C_1v20"]).check().unwrap();
        assert!(named(&["tt_025C_1v80", "tt_n40C_1v00"]).check().unwrap_err().to_string().contains("1.00 V"));
        assert!(named(&["tt_025C_1v80"]).check().unwrap_err().to_string().contains("1.20 V"));
        assert!(named(&["tt_025C_1v80", "tt_n40C_1v20", "tt_025C_1v80"]).check().is_err());
        assert!(named(&["ss_025C_1v80", "tt_n40C_1v20"]).check().is_err());
        assert!(named(&["tt_025C_1v80", "tt_n40C_1v2"]).check().is_err());
        let mut with_fit = named(&["tt_025C_1v80", "tt_n40C_1v20"]);
        with_fit.temperatures.fit = vec![25.0];
        assert!(with_fit.check().is_err());
        let mut nameless = sample();
        nameless.name = "sample/../x".into();
        assert!(nameless.check().is_err());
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
    fn the_register_design_is_optional_and_checked() {
        let text = include_str!("../profiles/sample-wide.toml");
        let wide: Profile = toml::from_str(text).unwrap();
        assert_eq!(wide.designs.register.as_deref(), Some(Path::new("designs/sample_register.v")));
        assert!(sample().designs.register.is_none());
        let without = text.replace("register = \"designs/sample_register.v\"\n", "");
        assert!(toml::from_str::<Profile>(&without).unwrap().designs.register.is_none());
        let misspelt = text.replace("register = ", "registers = ");
        assert!(toml::from_str::<Profile>(&misspelt).is_err());
        assert!(!serde_json::to_string(&sample()).unwrap().contains("register"));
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
