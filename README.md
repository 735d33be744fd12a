# lavfwatch

lavfwatch is a characterisation bench for the maintainers of the IHP SG13G2 open PDK. It tells them whether a change to the device models, the ngspice options or a corner moved the timing and the local variation of standard cells, and by how much. Each cell of a sample is simulated in ngspice with the kit's own netlist and models, and an LVF Liberty file is written for every cell and corner.

The sigma tables come from per-device sensitivities on a grid that is refined where the sigma bends. Every characterisation checks the sigma three ways, and a cell that misses any check is left out of the written library.

| check | judged | reference | where |
|---|---|---|---|
| Monte Carlo | written sigma table | fixed-seed Monte Carlo, 200 samples | up to five tested points of each input |
| unseen point | written sigma table | direct sensitivity simulation | one point inside every cell of the sigma grid |
| half step | sensitivity sigma | the same at half the time step | every tested point |

This release characterises sg13g2_inv_8 and sg13g2_nor2_2 at mos_tt, 1.2 V and 25 C with the sensitivity estimator. What is not built yet is listed in signoff/pending.

## Set-up

The machine must have ngspice 45, OpenSTA (`sta`), Yosys, a Rust toolchain, the IHP SG13G2 kit under `$PDK_ROOT/ihp-sg13g2`, and `signoff`, the project's sign-off tool.

Characterise the default state:

    cargo run --release -- characterize states/baseline.toml

Run the tests:

    cargo test --release

The run folder is build/runs/baseline/. It holds the libraries lib/tt/CELL.lib and the merged lib/tt.lib, the sensitivity tables lib/tt/CELL.sens.csv, grid.json with the sigma grid of every input, check.json with the three sigma checks, the timed path and the mapping, and report/benchmark.json with the transients and core-seconds of every cell.

`lavfwatch characterize STATE --sigma-grid FILE` takes the sigma grids of an earlier run's grid.json as they are, instead of refining its own.

## Sign-off

signoff judges the written libraries against fresh ngspice runs, OpenSTA and Yosys:

    signoff run signoff/sg13g2.toml

Only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failing item stands in signoff/pending with its reason. `.ci/run` builds, tests, characterises the baseline and runs signoff whole.

## Documents

doc/manual.rst describes the method, the decks and the checks. doc/design_review.rst keeps the design review's findings with the test or run that covers each.
