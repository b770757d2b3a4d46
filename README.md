# FURL

FURL is a layout-primitive library and a duty-cycled cyclic ADC stage on IHP SG13G2 1.2 V CMOS, for a pressure readout that wakes, converts and sleeps. The stage is the cyclic RSD converter of the dissertation "Systematic design of analog low-power circuits in CMOS using a capacitive sensor readout" (section 5.3.3), redrawn with sg13_lv_nmos, sg13_lv_pmos, cap_cmim and rppd. Every block is drawn by the project's own Python from the kit's SG13_dev PCells, and signed off on the kit's DRC and LVS decks and on extracted netlists.

## 1. Cells

The cells that exist now are listed below. Their figures come from `signoff run signoff/furl.toml` on the commit that carries this file (build/signoff/furl/spec/values.csv). doc/primitives.rst is the datasheet of the primitives and doc/ota.rst that of the OTAs and the bias.

| Cell | Content | DRC | LVS | Extracted bench |
|---|---|---|---|---|
| furl_guard_ring | p+ tap ring in p-well around one NMOS (test case of the ring generator) | clean | match | none |
| furl_switch | transmission gate with its own inverter, each half inside its own ring | clean | match | switch_ron at five corners |
| furl_switch_n | the same generator's single NMOS pass device of 1/0.13 um in two fingers, in a p+ ring | clean | match | none |
| furl_switch_p | the same generator's single PMOS pass device of 0.5/0.13 um, in an n+ ring | clean | match | none |
| furl_mirror_cascode | low-voltage cascode mirror, NMOS 1:2 of 5/2 um units, dummies at both row ends, in a ring | clean | match | mirror at five corners |
| furl_mirror_cascode_p | the same generator's PMOS 1:2 mirror of 5/2 um units, in an n+ ring | clean | match | mirror_p, printed by signoff sim only |
| furl_mirror_cascode_simple | the mirror generator's booster-load option: NMOS 1:2 without cascode, diode-connected input | clean | match | none |
| furl_mirror_cascode_source | the tail option: one PMOS branch without cascode or diode side, gate as a port | clean | match | none |
| furl_mirror_cascode_fold | the folding-source option: PMOS 1:1 with 6 source and 2 cascode units per branch, shared cascode gate, inner nodes as ports | clean | match | none |
| furl_mirror_cascode_split | the sink option: NMOS 1:1 with 4 source and 2 cascode units per branch, a cascode gate per branch, inner nodes as ports | clean | match | none |
| furl_mirror_cascode_folded | the folded-rows option: NMOS 1:1 sink with 6 source units per branch in two rows of three about a centre dummy, split cascode gates | clean | match | none |
| furl_diffpair | NMOS input pair of 20/0.5 um halves in crossed ABBA rows with end dummies, in a p+ ring | clean | match | pair_offset, 40 mismatch samples at tt |
| furl_diffpair_p | the same generator's PMOS pair at the x2 OTA's booster size (0.7/1 um halves in two units), in an n+ ring | clean | match | none |
| furl_cap_array | ten 250 fF capacitors (C1 to C4 of the x2 stage and the sample-and-hold capacitor, on each side) of two cap_cmim half units each, point-symmetric about the centre, in a ring of dummies and a p+ ring, 144.70 x 93.33 um | clean | match | cap_ratio, 40 mismatch samples at tt |
| furl_cap_array_cmfb | the same generator's common-mode array: sense capacitors of two and level-shift capacitor of six 5.74 um half units, grid chosen from the groups, 89.36 x 40.64 um | clean | match | none |
| furl_ota | boosted folded-cascode OTA of the x2 stage with switched-capacitor common-mode loop, 19 instances of primitives and their variants, 166.48 x 386.00 um | clean (make signoff-layout) | match (make signoff-layout) | ota_ac, ota_settle and ota_mc on the schematic in sign-off; on the extracted cell outside CI (make extracted) |
| furl_ota_hold | the same circuit at the sample-and-hold's currents, 19 primitive instances, 114.40 x 159.20 um | clean (make signoff-layout) | match (make signoff-layout) | ota_ac and ota_hold_settle (flip-around hold, first and inversion cycles) on the schematic in sign-off; on the extracted cell outside CI (make extracted) |
| furl_bias | constant-gm bias with start-up, reference lines, replicas, a wake loop and wake copies, schematic only | not laid out | not laid out | ota_wake (both OTAs woken from pd against an always-on run) on the schematic at five corners: the wake-up is met when woken from the power-down operating point; after a sleep entered from a running stage it fails at ss_cold, because the inner nodes of the sink reset replicas keep their running levels through power-down |

Every other cell, view, study and fault of the three releases is still open and is listed in signoff/pending under a release: key.

## 2. Set-up

A fresh machine needs two commands, run from the project root.

| Command | Action |
|---|---|
| `make` | netlists every schematic, runs the composition check, draws every layout, runs the structure check and the wide-line spacing check, the ratio study, `signoff run signoff/furl.toml` and sign-off's DRC, LVS and extraction with the OTA layouts, and compares the schematic benches with the sizing code |
| `make test` | runs the tests (pytest) |

`make setup` installs the Python packages of requirements.txt, pinned to the versions that CI installs, and checks that the tools below are on the PATH. `make check` draws every layout and runs the project's structure check (guard rings, dummies and centroids, doc/primitives.rst section 6) on it. `make wide-space` holds every built layout to the kit's wide-line spacing rules M1.e, M1.f, Mn.e and Mn.f (FURL primitives, section 7). `make ratio` extracts the capacitor array and runs the ratio study against the charge bench (section 5.4). `make sizing` prints the OTA and bias sizes with every budget at every corner and checks them against a plain transistor-level deck (doc/ota.rst), `make schematics` draws the OTA, primitive variant and bias schematics from the sizes file that it writes, `make composition` fails on any OTA device outside a primitive instance (doc/ota.rst section 5.10), `make signoff-layout` runs sign-off's DRC, LVS and extraction with the OTA layouts (`-D ota_layouts=build/gds/{cell}.gds`), `make extracted` runs the OTA benches and their 40-sample Monte Carlo on the extracted OTA cells outside CI, `make plots` draws the OTA layout pictures of doc/figures from the built GDS, `make compare` holds the schematic benches at tt to the sizing code's estimates after a sign-off run, `make ota-fault` runs the planted cascode fault on the schematics at every corner, `make startup-fault` runs the planted start-up fault through ota_wake at every corner, `make wake-check` holds ota_wake at tt to its rows (the start-up fault's check in sign-off), and `make tables` regenerates the committed gm/ID and leakage tables (doc/gmid.rst). `.ci/run` is the CI script. It installs what it uses, runs the tests, builds every netlist and layout from source, runs the composition check, the structure check and the wide-line spacing check, the ratio study, the sign-off whole and sign-off's DRC, LVS and extraction with the OTA layouts, compares the schematic benches with the sizing code, and prints signoff/pending.

## 3. Tools

The project needs the tools below. None of them is copied into the project.

| Tool | Use |
|---|---|
| signoff | sign-off: the kit's DRC and LVS, extraction, benches on extracted netlists, lock and rebuilt views |
| xschem 3.4 | schematics and symbols, netlisted into cells/ |
| KLayout 0.30 | layout generation with the kit's SG13_dev PCells (`klayout -zz -r`) |
| ngspice 45 | benches, with the kit's .spiceinit and the cornerMOSlv, cornerCAP and cornerRES sections |
| Magic and netgen | extraction and LVS, called by signoff |
| IHP SG13G2 | the kit, found under PDK_ROOT |
| Python 3.11 | numpy, scipy, pytest and klayout from PyPI |

Every package named in the statement of work that the project uses so far is served here. CACE is not installed yet, because no CACE datasheet exists before the stage is built.

## 4. Sign-off

`signoff run signoff/furl.toml` is the project's sign-off, and only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending. The specification and its corners are the locked signoff/furl.limits.toml, which signoff/furl.toml includes and which is never edited here.

signoff/pending is the one list of what is not met or not built yet. Every binding row of the specification that cannot be met yet stands there under its signoff key, and every row, cell, view, study and fault that is not built yet stands there under release:KIND:NAME. No release is cut while the list holds a row. `python3 -m furl.pending` checks its form.

## 5. Folders

The project is laid out as follows.

| Folder | Content |
|---|---|
| furl/ | Python package: kit access, netlisting, layout generators and routing, studies, the OTA sizing code with its tables and sizes file |
| xschem/ | schematics, symbols and the project's xschemrc |
| cells/ | netlists written by xschem, checked against fresh ones in sign-off |
| benches/ | ngspice decks run by signoff |
| signoff/ | furl.toml, the locked furl.limits.toml and pending |
| doc/ | datasheets, design review and run records |
| tests/ | pytest, with cases/ (the project's own inputs), fixtures/ and faults/ |

## 6. Known issues

The kit's DRC deck reports no M1.e, M1.f, Mn.e or Mn.f marker where both lines of a pair are wide, because each line shields the other's pair (FURL primitives, section 7). Sign-off runs that deck, so its DRC column does not cover these rules. `make wide-space` checks them on every built layout in CI, and on the commit that carries this file it reports no marker on the 17 cells.
