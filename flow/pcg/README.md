# flow/pcg: four-phase power-clock generator, simulation (issues 4 and 13)

ngspice benches built from the hand-written cdl/pcg_drv.cdl, cdl/pcg_drv_hv.cdl,
cdl/pcg_clamp_gs.cdl, cdl/pcg_clamp_ref.cdl, cdl/pcg_start.cdl, cdl/pcg_x2_hv.cdl and
cdl/pcg_q4_hv.cdl with the kit's sg13_lv models (and sg13_hv, `cornerMOShv.lib`, when a cell uses
them; rhigh and cap_cmim from cornerRES.lib / cornerCAP.lib: typ, wcs at slow, bcs at fast). Plain Python 3, no packages beyond the
standard library (runs under python3 or /opt/eda/bin/python3); needs ngspice and $PDK_ROOT.

| command | what | time (8 cores) |
|---|---|---|
| `python3 flow/pcg/report.py` | both sweeps + everything below -> reports/generator.md, generator-*.png | ~6 min |
| `python3 flow/pcg/report.py --no-sweep` | same, reusing reports/generator-sweep.csv and reports/generator-hv-sweep.csv | ~3 min |
| `python3 flow/pcg/sweep.py` | design exploration -> reports/generator-sweep.csv | ~5 min |
| `python3 flow/pcg/eq2.py [--corner slow]` | Eq. (2) with r_ds from pcg_drv's operating point | ~1 s |
| `python3 flow/pcg/check_ring.py [--fault noL\|swap\|probes\|weakclamp]` | DC and ring checks, exit 1 on failure | ~10 s |
| `python3 flow/pcg/check_start.py [--fault noaid\|gsclamp] [--netlist extracted] [--cells pcg_q4_hv,..] [--jobs 3]` | every shipped generator (pcg_drv or pcg_drv_hv with pcg_clamp_ref and pcg_start; pcg_x2_hv; pcg_q4_hv), or those --cells names, from a 1 us supply ramp at typ/slow/fast, from the CDL or as Magic extracts them (build/extract or $PCG_EXTRACT_DIR): starts, phase order, swing within -0.3..VDD+0.3 V; exit 1 on failure | ~25 s (rings), ~3 min with pcg_q4_hv |
| `python3 flow/pcg/sweep_hv.py` | finger sweep of pcg_drv_hv -> reports/generator-hv-sweep.csv | ~6 min |
| `python3 flow/pcg/sweep_lc.py` | two-phase LC generators (X2, pcg_x2_hv) and the first Q4 -> reports/generator-lc-sweep.csv | ~4 min |
| `python3 flow/pcg/sweep_q4.py [--stages S0,..] [--match RE] [--jobs 3]` | four-phase generators from one VDD with real parts (QRC = pcg_q4_hv, weak Q4, QT, QS, QM, parallel tanks), corners, chain load, inductor mismatch, convergence, pcg_q4_hv extracted (S11: needs build/extract) -> reports/generator-q4-sweep.csv; --stages reruns only those stages' rows, the others are kept | ~40 min with 3 ngspice at a time |
| `python3 flow/pcg/check_start.py --fault-file tests/cases/generator/q4_lead_on_lagging_line.toml [--netlist extracted]` | planted fault: pcg_q4_hv's lead capacitors on the lagging line, in its CDL or its extracted netlist (must fail: wrong rotation) | ~3 min |
| `python3 flow/pcg/report.py --sections [cdl=J noaid=J q4fault=J q4ext=J q4extfault=J]` | rewrite only the LC and four-phase sections of reports/generator.md from the CSVs (and check_start.py --json files, each with its stdout in J.log) | ~1 s |

| file | what |
|---|---|
| pcglib.py | CDL -> ngspice subcircuits, bench writers, parallel runner, measurements, clamp DC limits |
| ring.sp.tmpl, drv_op.sp.tmpl, clamp_iv.sp.tmpl | the deck templates |
| png.py | a tiny PNG line plotter (matplotlib is not installed) |

Each deck runs in its own temporary directory beside a copy of the kit's .spiceinit, with one
line added in front (`set num_threads=1`): eight decks at once with ngspice's default OpenMP
threads ran about 20 times slower.
