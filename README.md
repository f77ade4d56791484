# posttrim_txdac: 8-bit 500 MS/s current-steering transmit DAC on IHP SG13G2

posttrim_txdac is an 8-bit, 500 MS/s current-steering transmit DAC for a 50 Ω differential load, built as a hard macro on the IHP SG13G2 kit (sg13_lv devices). It sinks 6.0 mA full scale from two on-chip 50 Ω rppd loads, so the differential output swings ±0.3 V. The six MSBs drive 63 unary cells and the two LSBs two binary cells in one 8 × 8 array of cascoded NMOS sources inside a dummy ring. Unary cells turn on in pairs mirrored about the array centre (centro-symmetric switching), so linear gradients cancel within each pair. The full-scale current is trimmed in production by a five-step binary search over a 5-bit code that switches segments of the reference resistor in 1.3 % steps.

```
din[7:0], rst_n ─►┌─────────────────────┐ sel[64:0]  ┌──────────────┐ gp,gn ┌─────────────┐──► outp ◄── 50 Ω ── avdd
        clk ─┬───►│ txdac_decoder (SV)  │───────────►│ 65 x latch   │──────►│ 65 x switch │──► outn ◄── 50 Ω ── avdd
             │    │ reg, thermometer,   │            │ and driver   │       │ pair        │
             │    │ cell map, reg       │            └──────▲───────┘       └──────▲──────┘
             │    └─────────────────────┘                   │ clk (falling)        │ d[64:0]
             └──► txdac_clktree ────────────────────────────┘              ┌───────┴────────┐
vref, trim[4:0] ► txdac_fsbias ── iref ──► txdac_casbias ── vbn, vcas ────►│ txdac_array    │
                  (loop, trimmed rppd)                                     │ 8 x 8, dummies │
                                                                           └────────────────┘
```

## 1 Results

Every figure is from the schematic: transistor-level ngspice runs of every analog block with estimated wire loads and the kit's junction areas, with the decoder in Icarus through d_cosim. No block is drawn or extracted yet. The whole-circuit benches run at the trim code that the search finds at their own corner (15 at tt, 24 at ss_1v14_85C, 23 at ss_1v14_m40C, 7 at ff_1v26_m40C).

The figures below come from the one whole CI run of this revision's circuit (`bash .ci/run` on a clean clone, `signoff run signoff/txdac.toml`, 56 minutes on 8 cores), each the worst over the corners or samples that its row names.

| Row | Specification | Worst figure | Where | Status |
|---|---|---|---|---|
| function_tt | code error at most 0.5 LSB, tt | 0.144 LSB | tt_1v20_27C | met |
| function_corners | code error at most 0.5 LSB | 0.315 LSB | ss_1v14_85C | met |
| ifs_trimmed | 5.88 to 6.12 mA after trim | 5.986 to 6.024 mA | tt, ff_1v26_m40C | met |
| dnl | at most 0.25 LSB, worst of 20 samples | 0.137 LSB | tt, sample 13 | met on the schematic array; the extracted array is not drawn yet |
| inl | at most 0.5 LSB, worst of 20 samples | 0.358 LSB | tt, sample 11 | met on the schematic array; the extracted array is not drawn yet |
| sfdr_tt | at least 50 dBc, bin 13, tt | 55.8 dBc | tt_1v20_27C | met |
| sfdr_corners | at least 46 dBc, bin 13 | 53.0 dBc | ss_1v14_85C | met |
| glitch | at most 1 pV·s at 127 to 128 | 0.380 pV·s | ss_1v14_85C | met on the schematic array |
| power_tt | at most 25 mW, tt | 12.3 mW (9.6 analog, 2.76 decoder) | tt_1v20_27C | met |
| bias_phase_margin | at least 60° | 79.1° | ff_1v26_m40C | met |
| bias_startup | at most 5 µs | 2.15 µs | ss_1v14_85C | met |
| logic_bench | 0 failures | 0 of 4,749 checks | RTL in Icarus | met; the bench checks against a map reference, not yet the model |
| logic_reset | 0 unknown outputs | 0 | RTL in Icarus | met |
| logic_route, logic_setup, logic_hold | flow clean, no negative slack | none | | not built: the decoder's OpenROAD flow is pending |
| model_sfdr_tt, model_sfdr_bin409, model_inl_gradient, model_sfdr_gap_db | stretch rows and the model's agreement | none | | not built: the real-number model is pending |

The design's own rows were met in the same run: smallest Vds - Vdsat of the stack 55.8 mV (at least 50, ss_1v14_85C), common-node dip 36.9 mV (at most 50, ff_1v26_m40C), trim step 1.16 to 1.29 % (1.1 to 1.5), loads 45.2 to 55.0 Ω (45.0 to 55.5). The row decoder_cosim was refused by signoff in that run because its deck has no avdd; it now gives the reason, and was met at tt and ss_1v14_m40C in `signoff sim` runs.

Only a last line of `SIGNOFF PASS` from `signoff run` is signed off. While rows stand in signoff/pending the verdict is `SIGNOFF OPEN`; that list is printed at the end of every CI run.

## 2 Use

Two commands set up a fresh machine of this project's kind (the EDA tools and the kit come with it) and run the main job, which simulates the sfdr bench at the typical corner, prints SFDR and power and writes the spectrum to build/sfdr_tt_1v20_27C.png:

    python3 -m pip install numpy matplotlib pytest && make sim

and pass the tests:

    python3 -m pip install numpy matplotlib pytest && make test

`bash .ci/run` does what CI does: it installs the packages, builds everything, runs the tests, runs `signoff run` on every configuration in signoff/ and prints signoff/pending.

| Target | What it does |
|---|---|
| `make` | Sizing tables, decoder image for d_cosim, generated netlists |
| `make tables` | gm/ID, Vdsat, gds and fT tables of sg13_lv_nmos and sg13_lv_pmos at the four corners, inverter and latch delay against fanout, in build/tables |
| `make sim` | sfdr bench at tt with spectrum plot |
| `make test` | pytest |
| `make signoff` | `signoff run signoff/txdac.toml` |

## 3 Tools

The project needs these tools, as installed on the machine:

| Tool | Used for |
|---|---|
| signoff | The project's sign-off: runs every bench at every corner and holds each figure to the specification |
| ngspice 45 with the Icarus shim (ivlng) | All circuit simulation; d_cosim for the decoder |
| Icarus Verilog 13 | Decoder in d_cosim, logic bench, reset test |
| Yosys with read_slang, OpenSTA | Decoder synthesis and its power at the run's activity |
| IHP SG13G2 0.3.0 under $PDK_ROOT | Device models and standard cells |
| Python 3.11 with numpy, matplotlib, pytest | Tables, benches, measurements, plots, tests |

## 4 Repository

| Folder | Contents |
|---|---|
| spice/ | One analog block a file; txdac_array.sp and txdac_analog.sp are generated by txdac/arraynet.py and txdac/analognet.py |
| rtl/ | Decoder, its d_cosim wrapper, its bench and the generated cell map |
| bench/ | ngspice decks of the block benches |
| txdac/ | Tables, cell map, whole-circuit decks, trim search, measurements, command benches |
| flow/ | Decoder synthesis and power estimate |
| signoff/ | Configuration, the copied locked limits, the pending list |
| tests/ | pytest; faults/ holds the planted-fault patches |
| doc/ | Datasheet, design review, design failures, simulation cost |

## 5 CI time

The one whole CI run of this revision took 56 minutes on this 8-core machine: the first 25 minutes run the function and trim benches at the four corners side by side, and the next 30 the sfdr and glitch benches. That is inside CI's 120-minute limit and over its 30-minute aim; a single sfdr run takes about 27 minutes (doc/simulation_cost.rst). On a machine with 2 cores the same work would take several times as long.

That run ended in `SIGNOFF FAIL` on two items that are mended since: the row decoder_cosim, which needed its reason (above), and the planted fault lsb2_half_current, whose patch no longer applied after the array's cascodes were widened. The patch was made again against the current array and applies; on a patched clone, `signoff sim ... linearity --samples 3` read a DNL of 1.04 to 1.06 LSB, a miss of the dnl row. The fault's own rerun inside `signoff run` was not completed after the change, and the whole run was not repeated.
