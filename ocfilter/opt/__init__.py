"""Area optimisation (Release 2c): optuna minimises the block's area subject to the whole fixed
specification, measured on the transistor benches, cheap stages first.

  space     the design variables and their ranges, mapped onto the parameter file
  area      how area is counted (what is drawn by its bounding box -- the DAC today -- the rest by the hand estimate)
  evaluate  one design point through the bench stages (a subprocess per trial)
  study     the optuna study (SQLite storage under build/opt, seeded TPE with constraints, parallel)
  report    reports/opt.md, the area-margin plot, and writing the best feasible design to params.toml

`make opt` (python -m ocfilter.opt) runs it with a budget."""
