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

Every figure comes from transistor-level ngspice runs with the decoder in Icarus through d_cosim, unless it names the model or the routed decoder. The source and cascode array is drawn by txdac/arraylayout.py (36,752 µm², DRC clean, LVS matched, its avss a TopMetal1 grid under a TopMetal2 strap over each bar) and every bench that holds it simulates its capacitance-only extraction, reduced to the schematic's devices; the other analog blocks are schematics with wire loads from the floorplan (doc/floorplan.png). The whole-circuit benches run at the trim code that the search finds at their own corner (15 at tt, 24 at ss_1v14_85C, 23 at ss_1v14_m40C, 7 at ff_1v26_m40C) and launch sel at the clock to sel of the routed decoder at the matching Liberty corner. The decoder goes through the kit's stock OpenROAD flow to a routed block.

The figures below come from the whole CI run of commit 0c8a95f (`bash .ci/run` on a clean clone with an empty HOME, 54 minutes on 8 cores), each the worst over the corners or samples that its row names. In the function, sfdr and glitch benches each output carries its on-chip load and 0.5 pF of pad capacitance. signoff/txdac_array.toml ended `SIGNOFF PASS`; signoff/txdac.toml ended `SIGNOFF OPEN`, with only the model's goals at the two slow corners failing, each a pending row.

| Row | Specification | Worst figure | Where | Status |
|---|---|---|---|---|
| function_tt, function_corners | code error at most 0.5 LSB | 0.151 LSB | ss_1v14_85C | met, extracted array |
| ifs_trimmed | 5.88 to 6.12 mA after trim | 5.988 to 6.023 mA | tt, ff_1v26_m40C | met, extracted array |
| dnl | at most 0.25 LSB, worst of 20 samples | 0.102 LSB | tt, sample 10 | met, extracted array |
| inl | at most 0.5 LSB, worst of 20 samples | 0.328 LSB | tt, sample 2 | met, extracted array |
| sfdr_tt | at least 50 dBc, bin 13, tt | 56.9 dBc | tt_1v20_27C | met, extracted array |
| sfdr_corners | at least 46 dBc, bin 13 | 54.6 dBc | ss_1v14_85C | met, extracted array |
| glitch | at most 1 pV·s at 127 to 128 | 0.395 pV·s | ss_1v14_85C | met, extracted array |
| glitch_carries (design) | at most 1 pV·s at 3-4, 63-64, 127-128, 191-192, 251-252 | 0.869 pV·s (3 to 4) | ss_1v14_85C | met, extracted array |
| power_tt | at most 25 mW, tt | 12.90 mW | tt_1v20_27C | met, extracted array and routed decoder |
| bias_phase_margin | at least 60°, trim codes 0, 16, 31 | 77.1° | ff_1v26_m40C | met |
| bias_startup | at most 5 µs, trim codes 0, 16, 31 | 2.15 µs | ss_1v14_85C | met |
| model_sfdr_gap_db (goal) | model within 3 dB of sfdr_tt | 0.27 dB (model 56.65 dBc) | tt_1v20_27C | met, model |
| model_sfdr_gap_CORNER_db (design goals) | model within 1 dB of the sfdr bench | 0.27, 0.04 dB; 4.09, 1.46 dB | tt, ff; ss_1v14_85C, ss_1v14_m40C | met at tt and ff, open at the slow corners |
| model_glitch_error_CORNER (design goals) | model within 20 % or 0.1 pV·s on glitch_carries' set | 0.46, 0.24; 6.3, 15.1 of the allowance | tt, ff; ss_1v14_85C, ss_1v14_m40C | met at tt and ff, open at the slow corners |
| model_sfdr_bin409 (stretch) | at least 55 dBc, bin 409 of 1024 | 64.1 dBc | tt_1v20_27C | met, model |
| model_inl_gradient (stretch) | at most 0.25 LSB under a 4 % gradient | 0.099 LSB | tt_1v20_27C | met, model |
| logic_bench, logic_reset | 0 failures, 0 unknown outputs | 0 | RTL and model in Icarus | met |
| logic_route, logic_setup, logic_hold | no route violation, no negative slack, slow and fast, 5 % derate | 0 violations, 0.155 ns setup, 0.122 ns hold | routed decoder | met |

The design's own rows were met in the same run: INL and DNL at ss_1v14_m40C 0.407 and 0.123 LSB (worst of 20 samples), stack headroom 66.8 mV (at least 50, ss_1v14_85C), unary cell output resistance 5.07 MΩ (at least 2.0, ss_1v14_85C), common-node dip 32.7 mV (at most 50, ff_1v26_m40C), far-to-near latch delay spread 7.1 ps (at most 10, ss_1v14_85C), sel slack to the latch's setup with a 45 % clock and 20 ps of jitter 212.8 ps (at least 0, ss_1v14_m40C), clock skew 0.26 ps (at most 5), trim step 1.296 to 1.300 % (1.1 to 1.5), loads 45.2 to 55.0 Ω, glitch at 63 to 64 0.392 pV·s and at 191 to 192 0.621 pV·s (at most 1), clock feedthrough at codes 0 and 255 at most 0.21 LSB (at most 2, ss_1v14_85C). All three planted faults of txdac.toml and both of txdac_array.toml were caught. The array's avss grid, with a TopMetal2 strap over each bar tied at both ends, spreads the sites' drops by 58.9 µV at full scale (doc/irdrop.rst, an analysis of the drawn geometry). The block benches were also run at the eight range crossings and the function bench at the four supply splits (`make crossings` on commit 0c8a95f, doc/crossings.rst), with every row met there. The run took 271 minutes of CPU, over the 150 aimed at (doc/simulation_cost.rst, Section 7.3).

The model follows the transistors at tt and ff_1v26_m40C (SFDR within 0.3 dB, glitch within 0.05 pV·s) but not at the two slow corners, where its four goals stay open in signoff/pending with their best figures and three attempts (doc/failures.rst, note 5.7). The routed decoder's 2.44 mW against its 2.0 mW line of the power budget also stays open (the power row is met, datasheet Section 7).

Only a last line of `SIGNOFF PASS` from `signoff run` is signed off. Items in signoff/pending are printed at the end of every CI run.

## 2 Use

Two commands set up a fresh machine of this project's kind (the EDA tools and the kit come with it) and run the main job, which simulates the sfdr bench at the typical corner with the schematic array (about 15 minutes), prints SFDR and power and writes the spectrum to build/sfdr_tt_1v20_27C.png:

    python3 -m pip install numpy matplotlib pytest gdstk && make sim

and pass the tests:

    python3 -m pip install numpy matplotlib pytest gdstk && make test

`bash .ci/run` does what CI does: it installs the packages, builds everything, runs the tests, runs `signoff run` on every configuration in signoff/ and prints signoff/pending.

| Target | What it does |
|---|---|
| `make` | Sizing tables, decoder image for d_cosim, generated netlists, the array's GDS and its reduced extraction, the decoder's routed block and its clock to sel at three Liberty corners |
| `make layout` | build/gds/txdac_array.gds from txdac/arraylayout.py, Magic's extraction through `signoff extract`, reduced by txdac/pexreduce.py |
| `make tables` | gm/ID, Vdsat, gds and fT tables of sg13_lv_nmos and sg13_lv_pmos at the four corners, inverter and latch delay against fanout, in build/tables |
| `make flow` | The decoder through the kit's stock OpenROAD flow to a routed block (flow/decoder_flow.sh), in build/flow |
| `make timing` | The routed decoder's clock to sel and din setup and hold from OpenSTA at the typical, slow and fast Liberty corners (5 % derate), in build/timing, from which the benches launch sel |
| `make decoder_power` | The routed decoder's power at 500 MHz from OpenSTA at the activity of the SFDR record |
| `make trim` | The production trim program (`python3 -m txdac.trim`) at CORNER with the whole circuit as the tester; `python3 -m txdac.trim --table FILE` runs it on a table of tester readings |
| `make model_sweep`, `make model_montecarlo`, `make model_tone6` | Long records of the real-number model from a parameter file (PARAMS=, written by the model bench in its folder): SFDR against the carrier bin, INL and DNL over 1,000 mismatch samples (UNIT_SIGMA=, LSB_SIGMA=), the -6 dBFS tone |
| `make model_records` | The model bench at CORNER=, then the model's SFDR at every carrier bin from 1 to 63 and the glitch energy of every step k to k + 1 from its parameters, written to build/model/records_CORNER |
| `make plots` | The datasheet's trim transfer, INL and DNL, glitch and model SFDR plots from their runs |
| `make irdrop` | The array's avss grid solved from its drawn geometry at the four corners; writes doc/irdrop.rst |
| `make floorplan` | doc/floorplan.png, the floorplan from which every estimated wire load comes |
| `make sim` | sfdr bench at tt with spectrum plot |
| `make test` | pytest |
| `make signoff` | `signoff run signoff/txdac.toml` |
| `make carry_sweep` | The glitch energy of all 63 LSB-to-unary carries on transistors at CORNER=, in chunks through `signoff sim`, outside CI; writes build/carrysweep/carries_CORNER.txt |
| `make slice`, `make carry` | One slice's clock feedthrough and common-node dip, and one carry's cells, at the code-0, mid-scale and code-255 output levels at CORNER=, outside CI |
| `make crossings` | Block benches at the range crossings and the function bench at the supply splits, outside CI; writes doc/crossings.rst |

## 3 Tools

The project needs these tools, as installed on the machine:

| Tool | Used for |
|---|---|
| signoff | The project's sign-off: runs every bench at every corner and holds each figure to the specification |
| ngspice 45 with the Icarus shim (ivlng) | All circuit simulation; d_cosim for the decoder |
| Icarus Verilog 13 | Decoder in d_cosim, the real-number model, logic bench, reset test |
| OpenROAD-flow-scripts under $FLOW_HOME (Yosys with read_slang, OpenROAD) | The decoder's stock flow to a routed block |
| OpenSTA | The routed decoder's timing and power |
| IHP SG13G2 0.3.0 under $PDK_ROOT | Device models and standard cells |
| Python 3.11 with numpy, matplotlib, pytest, gdstk | Tables, benches, measurements, plots, tests, the array's layout |
| KLayout, Magic, netgen | DRC, extraction and LVS of the drawn array, through signoff |

## 4 Repository

| Folder | Contents |
|---|---|
| spice/ | One analog block a file; txdac_array.sp, txdac_analog.sp and txdac_clktree.sp are generated by txdac/arraynet.py, txdac/analognet.py and txdac/clktreenet.py |
| rtl/ | Decoder, its d_cosim wrapper, the real-number model, the logic bench around both and the generated cell map |
| bench/ | ngspice decks of the block benches |
| txdac/ | Tables, cell map, floorplan, whole-circuit decks, the trim program, measurements, command benches, the model's runner, parameters and records, the array's layout script, IR-drop solver and extraction reduction, the crossing runs, the plots |
| flow/ | The decoder's stock-flow script, its configuration and SDC, its timing and power from the routed block |
| signoff/ | Configurations of the converter (txdac.toml) and of the drawn array (txdac_array.toml), the copied locked limits, the pending list |
| tests/ | pytest; faults/ holds the planted-fault patches |
| doc/ | Datasheet, design review, design failures, simulation cost, crossings, IR drop, floorplan and layout plots |

## 5 CI time

The whole CI run of commit 3e2a323 on 2 cores (`taskset -c 0,1` on this 8-core machine, clean clone, empty HOME) exited 0 after 141 minutes and 268 minutes of CPU: SIGNOFF OPEN for signoff/txdac.toml, every open item a pending row, and SIGNOFF PASS for signoff/txdac_array.toml. The run does not fit CI's 120-minute limit on a machine with 2 cores: it is 21 minutes over. The benches took 238.5 core-minutes, 219.5 of them in the whole-circuit benches (sfdr 76, model 42, glitch 39, trim 37, function 26), and the build and the tests 7 minutes (doc/simulation_cost.rst, Section 7.4). The same design on all 8 cores, in the CI run of commit 1cefa58, took 83 minutes and 477 minutes of CPU.
