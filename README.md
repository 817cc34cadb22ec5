# Nevis

Nevis is a Tcl library for Magic that builds matched structures for SKY130 analog blocks from hand-drawn leaf cells. A tiler computes a placement plan (a Tcl dict of leaf instances, dummies, wires and ring segments with their nets), a backend paints the plan into Magic, and a writer turns the same plan into a SPICE subcircuit with the kit's device names. Layout and subcircuit therefore hold the same devices, dummies included, and LVS compares like with like.

The library is proven on a third-order continuous-time feedforward delta-sigma modulator (1.8 V, 640 kHz clock, OSR 32, active-RC integrators, a 3-bit flash quantizer of seven strongARM comparators). This release holds the library (finger, tap, resistor and capacitor leaves, `nevis::diffpair`, `nevis::mirror`, `nevis::resarray`, `nevis::caparray`, `nevis::moscap`, `nevis::guardring`, the logic leaves and the writer) with its test structures, signed off against the tiles specification, the quantizer's comparator, which samples its inputs and references on hold capacitors while the clock is low, laid out whole and signed off against its offset, systematic offset, history (the flip point after a decision on either side, at the three corners and at ss, 1.62 V and -40 C), decision time and charge rows, the bias reference with its start-up, laid out and signed off against its start-up from a VDD ramp and from the held zero-current state, supply and output rows, the three integrator op-amps, laid out from one script and signed off in their integrators against gain, bandwidth, both phase margins, tail margin, output range, supply, noise, rejection of VCM and VDD and the output common mode's move over the swing, with ota1's common-mode margin and ota3's bandwidth and both its phase margins listed as misses in `signoff/pending` (the benches drive the input gates from ideal sources, and ota3's leave out the quantizer's switched load), the quantizer of seven comparators on a threshold ladder with a MOS capacitor store on every tap and its taps shielded on VSS, laid out whole and signed off against its threshold, bubble, kickback, ladder and mismatch rows and against the loop's SNDR with its thresholds at ota3's output common mode under mismatch (`doc/quantizer.rst`), each of these blocks simulated with the layout stress of its own diffusion (sa and sb), and the loop-filter study in `system/`, which chose the implementation NTF and sized every resistor string and integrating capacitor of the modulator (`system/coefficients.toml`, described in `doc/system.rst`). The blocks still to come are listed in `signoff/pending`.

## Set-up

The project runs on a Debian machine with Magic, Netgen, ngspice, KLayout and the sky130A PDK installed, `PDK_ROOT` naming the folder that holds `sky130A`. It also needs the `signoff` command, the project's sign-off tool, on the PATH.

Debian packages `make`, `python3-venv`, `rsync`, `gcc` and `libopenblas-dev` are installed by `.ci/run`. Python packages (`klayout`, `pytest`, `pytest-xdist`, `numpy`, `scipy` and `pydsm`) go into a project venv in `.venv`, made from `requirements.txt` by `make venv`. pydsm, the Python port of the delta-sigma toolbox, builds its simulator against Debian's `libopenblas-dev` with `gcc`, so on a new machine install those two before `make venv`.

## Commands

| Command | Does |
| --- | --- |
| `make` | builds every layout and netlist from source into `build/` and prints a summary of cells, sizes and device counts |
| `make test` | everything CI runs: the build, the Tcl and Python unit tests, `signoff run signoff/tiles.toml`, the ring check, the cross-checks on extracted netlists, and `signoff run signoff/ctdsm3.toml` |
| `make tiles` | `signoff run signoff/tiles.toml`, which must end SIGNOFF PASS |
| `make pictures` | redraws the layout pictures in `doc/pictures/` from the built GDS with KLayout |
| `make leaves` | redraws the committed leaf cells in `leaf/` from `leaf/make_leaves.tcl` |
| `make rings` | the guard-ring closure check on the built GDS |
| `make stress` | the stress views of the comparator, the bias reference, the op-amps, the quantizer and the test structures with transistors: `signoff extract` of each, with sa and sb added from its GDS by `blocks/stress.py`, in `build/extracted/stress/`; sign-off simulates these |
| `make flips` | finds the quantizer's static flip points at tt, ss and ff and writes `benches/quantizer_flips.toml`, which the quantizer's benches start from (about 5 minutes with a core a corner; run it again after any change to the quantizer or the comparator) |
| `make coefficients` | regenerates `system/coefficients.toml` from `system/design.toml` (about 30 s) |
| `make study` | runs every sweep of the loop-filter study into `build/study.txt` (about 3.3 hours on one core, most of it in the duty-cycle section; not part of CI) |

`.ci/run` installs what the project uses, runs `make test` and prints `signoff/pending`.

## Sign-off

`signoff` judges what the project builds against the locked specification in `signoff/*.limits.toml`. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item is listed in `signoff/pending` with its reason, so the design is not yet finished. The project never edits the locked files or re-implements the tool's checks.

## Repository

| Folder | Contents |
| --- | --- |
| `lib/nevis/` | the Tcl package: options, leaves, the row router, tilers, drawing backend and SPICE writer |
| `system/` | the loop-filter study: NTF recomputation, behavioural loop, spectrum, kit figures, sizing, the design inputs and the generated coefficients |
| `leaf/` | committed leaf cells and the paint script that draws them |
| `blocks/NAME/` | layout script and hand-written schematic of each block; `blocks/tiles/` holds the library's test structures |
| `benches/` | ngspice decks and their post scripts |
| `checks/` | the project's own layout checks |
| `signoff/` | sign-off configuration, locked limits and the pending list |
| `tests/` | tcltest and pytest suites, inputs in `tests/cases/`, planted faults in `tests/faults/` |
| `doc/` | reference manual: library, loop-filter study, comparator, op-amp and bias datasheets, design review; `doc/pictures/` is written by `doc/pictures.py` |

## References

The loop filter starts from the NTF in *Continuous-Time Feedforward Quadrature Delta-Sigma Modulator Design Omitting the Power-Hungry Adders for Low-IF Receivers* (A. Shamsi, E. Najafi Aghdam; in Persian, English abstract). *A Method for High-Order Delta-Sigma Modulators with High-Resolution Quantizers* (R. Mohammadi, H. Shamsi; in Persian) is background on cascaded modulators, integrator op-amp gain and figures of merit.
