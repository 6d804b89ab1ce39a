# gleansize

gleansize sizes micropower analog blocks for SKY130 (sky130A from `$PDK_ROOT`) and carries them through netlist, layout and sign-off. From a specification it sizes a circuit with the equations of the reference thesis, writes the netlist from jinja2 templates, draws the layout with its own klayout.db primitives and router, and hands both to sign-off. Two blocks prove it: `beta_bias`, a self-biased weak-inversion reference with start-up and power-down, and `rr_opamp`, a 1.5 V rail-to-rail class-AB amplifier that `beta_bias` wakes.

## Set-up and use

On a fresh machine two commands do everything:

| Command | What it does |
|---|---|
| `make` | creates `.venv` with the pinned packages of `requirements.txt`, builds every circuit description, netlist and layout from source under `build/`, and runs `signoff run` on `signoff/bias.toml` and `signoff/opamp.toml` |
| `make test` | the tests (pytest); a run that collects no test fails |

`make views-commit` copies the built netlists to `views/`. The committed copies there are compared with fresh builds by sign-off, and `make` never writes them.

The packages come from PyPI at the versions in `requirements.txt` (numpy, scipy, pandas, jinja2, klayout, pytest). Each stage can be run alone:

| Stage | Command | Reads | Writes |
|---|---|---|---|
| size | `python -m gleansize size specs/beta_bias.toml` | specification | `build/sizing/beta_bias.json` |
| netlist | `python -m gleansize netlist beta_bias` | sizing | `build/netlists/beta_bias.spice` |
| layout | `python -m gleansize layout beta_bias` | sizing | `build/gds/beta_bias.gds` |

The device test cell `devtest` is built the same way from `specs/devtest.toml`. It holds the primitive variants that no block uses yet (both MOS types from the least legal size up to 20 um long, 5 um fingers and five fingers, two resistors, and a matched row of each type in its guard ring), each device on nets of its own. It is the second cell of `signoff/bias.toml`, so its DRC and LVS come from `signoff run`, and no bench measures it. It is not a view.

## Tools the project needs

Besides Python 3.11 the flow uses ngspice 45, KLayout, Magic 8.3 and netgen, and the sign-off command `signoff`, which judges what the project builds: DRC with the kit's KLayout deck and Magic's rules, LVS, RC extraction, the benches in `benches/` at every corner and over mismatch, and the committed views. Only a run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failing item stands in `signoff/pending`, which CI prints.

## Layout of the repository

| Path | Content |
|---|---|
| `gleansize/` | the package |
| `specs/` | embedded specifications |
| `benches/` | ngspice decks for sign-off and `signoff sim` |
| `signoff/` | configurations, the locked limits files and `pending` |
| `views/` | committed netlists, each naming its generator in its first line |
| `doc/` | design review table, CI time and reports |
| `tests/` | pytest; `cases/` for inputs the project writes, `fixtures/` for files from elsewhere, `faults/` for planted bugs, `misses.md` for listed misses |
