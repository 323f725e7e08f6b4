# gust

```
make run     # set-up, characterise both corner sets, measure drive, extract wires, run the wire study, sweep temperature and fit k factors, time the paths, write the report, map a design in Yosys
make test    # set-up, then every test
```

gust correlates OpenSTA path delays with ngspice on short paths of IHP SG13G2
standard cells joined by distributed RLCG wires, across supply voltage and
temperature. It characterises six kit cells (inv_2, buf_8, nand3b_1, a221oi_1,
mux2_1 and xnor2_1) into NLDM Liberty from its own ngspice runs of the kit's
SPICE netlist. `liberty/gust_typ_1p20V_25C.lib` is a committed sample. It
measures each cell's drive resistance, extracts per-unit wire R and C with
Magic (`wires/layers.csv`) and models a wire's delay in each pole class from
its first two moments. The wire study holds that model to a 100-section
ngspice ladder in every pole class, with LTRA beside the ladder
(`build/reports/wires.md`). The path stage, which `make run` runs, times a
list of short paths in OpenSTA in two views, with each wire as RC parasitics
in SPEF and with each wire's delay from the model in SDF, simulates them in
ngspice and compares both with it (`build/reports/paths.md`), and also runs
the SPEF view under each of OpenSTA's other delay calculators. The report
stage gathers the reports into `build/reports/index.md`, with error
histograms by arc class and pole class. The temperature stage sweeps every
arc over the supply at -40 and 125 C, writes the voltage where its
temperature coefficient changes sign (`build/reports/inversion.md`), and
holds the sign of OpenSTA's hot minus cold delay to ngspice's. It also fits
the k factors of every library from direct runs at its own process, voltage
and temperature, at one input slew and load, and at that slew and load holds
OpenSTA's derated delays to ngspice's sign.
`signoff/pending` lists every part that is still open.

## What you need

| tool | used for |
|---|---|
| python3 (3.11 or newer) with venv | gust itself, run as `python -m gust` from this folder |
| ngspice | every measurement |
| the IHP SG13G2 kit under `$PDK_ROOT` (default `/opt/pdk`) | cell netlists, device models, the shipped library header |
| `signoff` | the project's sign-off of every written library |
| yosys | the project's mapping check of every library, and signoff's |
| magic | the wire extraction |
| sta | signoff's library checks and the path stage |

`make setup` makes a venv under `build/venv` with the dependencies of
`pyproject.toml`, at the versions pinned in `constraints.txt`. gust is never
installed into it, so a copy of this folder always runs its own source.
`make constraints` rewrites `constraints.txt` from a fresh install of the
newest versions.

## When a command fails

A command that meets bad input or a failed run prints one last line that
starts with `FAIL:`, names the input or the run, and says what is wrong. It
then exits with status 1. Such input is an unknown corner set or corner
name, a cell that the kit does not have, a missing or unreadable file, a
missing kit or tool, or a failed ngspice run. `gust run` names the stage where it stopped on that line.

A failed ngspice run keeps its deck and log in `build/failed/KEY/deck.sp` and
`deck.log`, with the kit's `.spiceinit` beside them, and the `FAIL:` line
gives both paths. To see the simulator's own messages, run
`PDK=ihp-sg13g2 ngspice -b deck.sp` in that folder.

A failed `characterise` writes no library, and the libraries of an earlier
run stay as they were. A Python traceback means a fault in gust itself.

## Sign-off

`signoff` is the project's sign-off tool, and the project needs it. CI ends
with `signoff run signoff/gust.toml` and `signoff run signoff/inversion.toml`.
Only SIGNOFF PASS, the last line of its output, means signed off. SIGNOFF OPEN
means that everything that failed stands on `signoff/pending`.

## More

The user guide is `doc/index.rst`, the project's review table
`doc/design_review.rst`, and measured figures with the runs that made them
`doc/results.rst`.
