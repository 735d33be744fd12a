# lavfwatch

lavfwatch is a characterisation bench for the maintainers of the IHP SG13G2 open PDK. It tells them whether a change to the device models, the ngspice options or a corner moved the timing and the local variation of standard cells, and by how much. Each cell of a sample is simulated in ngspice with the kit's own netlist and models, and an LVF Liberty file is written for every cell and corner.

The sigma tables come from one of three estimators on a grid that is refined where the sigma bends: per-device sensitivities (the default), a step of the nmos and pmos device clusters of each arc and output edge, or a statistical design of experiments, chosen with `--estimator sensitivity|cluster|doe`. Every characterisation checks the sigma three ways, and a cell that misses any check is left out of the written library.

| check | judged | reference | where |
|---|---|---|---|
| Monte Carlo | sigma tables of every written arc | fixed-seed Monte Carlo, 200 samples | up to five tested points of each input |
| unseen point | sigma tables of every written arc | direct simulation with the same estimator | one point inside every piece of the sigma grid on which the table is one bilinear surface |
| half step | estimated sigma | the same at half the time step | every tested point |

The baseline state holds six cells at mos_tt, 1.2 V and 25 C: sg13g2_inv_8, sg13g2_nor2_2, sg13g2_o21ai_1, sg13g2_xor2_1, sg13g2_a22oi_1 and sg13g2_mux2_1. They are characterised with the sensitivity estimator. An input with two or more side states gets one conditional arc with `when` and `sdf_cond` for each side state, beside its default arc. What is not built yet is listed in signoff/pending.

## Set-up

The machine must have ngspice 45, OpenSTA (`sta`), Yosys, a Rust toolchain, the IHP SG13G2 kit under `$PDK_ROOT/ihp-sg13g2`, the DejaVu Sans font (Debian package fonts-dejavu-core) for the diff's histograms, and `signoff`, the project's sign-off tool.

Watch sg13g2_inv_8 from the baseline state to the slow corner models, which characterises it in both states and writes the diff report to build/diffs/baseline-mos_ss/ (3 minutes 38 seconds on 2 cores, without the cache, in the run of commit 94465be named in the reference manual, Budget):

    cargo run --release -- watch states/baseline.toml states/mos_ss.toml --cells sg13g2_inv_8 --no-paths

Run the tests:

    cargo test --release

Four sigma checks of tests/sigma_checks.rs are marked ignored, because signoff's planted faults run each of them, once as it is and once with each fault; `cargo test --release -- --include-ignored` runs them here too. The tests of tests/nominal_between.rs and tests/sigma_entries.rs are marked ignored because they read the libraries of the watch above. The first test of each compares the points of its case file in tests/cases/ with direct runs, and CI runs it after the watch. The second of tests/nominal_between.rs runs the middle and the geometric centre of every table cell of both libraries, and the second of tests/sigma_entries.rs every filled sigma entry; they are run by hand:

    LAVFWATCH_WORKERS=6 cargo test --release --test nominal_between --test sigma_entries -- --ignored

The release run characterises the default state, all six cells, with four timed paths and the mapping. Its run of 2026-12-21 (commit 94465be) simulated 443,620 transients in 352 core-minutes, 63 minutes on 6 workers. signoff's release configuration and the estimator study then run on its folder (reference manual, Release run):

    cargo run --release -- characterize states/baseline.toml
    signoff run signoff/sg13g2-release.toml
    cargo run --release -- study states/baseline.toml

Its run folder is build/runs/baseline/. It holds the libraries lib/tt/CELL.lib and the merged lib/tt.lib, the sensitivity tables lib/tt/CELL.sens.csv (local sigma and supply, temperature and corner sensitivities at every entry), grid.json with the sigma grid of every input, the source of every sigma entry and the tested points, check.json with the three sigma checks, the four timed paths and the mapping, and report/benchmark.json with the transients, core-seconds and wall time of every cell.

CI characterises sg13g2_inv_8 and sg13g2_nor2_2 alone, with `--cells sg13g2_inv_8 sg13g2_nor2_2`, because the other four cells cost more than CI's 60 minutes on 2 cores. report/benchmark.json holds the benchmarks of the runs of the sample cells named in the reference manual, gathered from their run folders by `lavfwatch benchmark`.

The estimator study runs every estimator at the tested points of a characterised state, compares each with Monte Carlo, and sets the results beside the claims of the survey the method follows. It writes build/runs/STATE/study/study.md and study.json, and fails when a cluster step misses the sum of the steps of its devices, each stepped alone by the cluster's sigma (the additivity check):

    cargo run --release -- study states/baseline.toml

Most of its runs come from the cache of the characterisation. Its tail point, 4000 Monte Carlo samples of sg13g2_nor2_2 at one point, is simulated by the study alone, and `--no-tail-point` leaves it out (reference manual, Estimator study).

`lavfwatch characterize STATE --sigma-grid FILE` takes the sigma grids and tested points of an earlier run's grid.json as they are, instead of refining its own. `lavfwatch paths STATE` times the paths and the mapping of a finished run, such as one made with `--no-paths`.

Every run that passed its checks is kept in build/cache under a key of its deck and the kit files it reads, so a characterisation that was stopped and started again simulates only what is missing, and an edited model file is simulated again. `--no-cache` reads nothing from the cache.

## Before and after

A state names its kit tree with `pdk_root` and may carry `[[edit]]` tables that change lines of the model files in a copy of the tree under build/kits/STATE. The watch of the set-up compares two states. The after state starts from the before state's sigma grids and tested points, refines them further where its own sigma bends, and is checked with the same gates. The report lists every arc and entry with both values, the change and the verdict, the pin capacitances, the differences of the two states and their fingerprints, and the Monte Carlo sigma at each tested point, with PNG histograms of the relative change. Sigma entries are compared where both states simulated them, and nominal entries wherever both hold them. `lavfwatch diff BEFORE_FOLDER AFTER_FOLDER` compares two run folders that already exist.

## Sign-off

signoff judges the written libraries against fresh ngspice runs, OpenSTA and Yosys. The CI sample is signed off with

    signoff run signoff/sg13g2.toml

and the release run, before every release, with

    signoff run signoff/sg13g2-release.toml

The release run of 2026-12-21 (commit 94465be, repeated from its cache with commit 429b757) ended with `SIGNOFF PASS sg13g2-release`.

Only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failing item stands in signoff/pending with its reason. `.ci/run` builds, tests, characterises the CI sample, runs signoff whole with its planted faults, runs the estimator study of the CI sample without its tail point, watches sg13g2_inv_8 from the baseline to mos_ss, and compares the rows of tests/cases/nominal_between/inv_8.csv and tests/cases/sigma_entries/inv_8.csv with direct runs in both libraries of that watch.

## Documents

doc/manual.rst describes the method, the decks and the checks. doc/design_review.rst keeps the design review's findings with the test or run that covers each.
