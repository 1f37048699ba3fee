# flow/pcg: four-phase power-clock generator, simulation (issue 4)

ngspice benches built from the hand-written cdl/pcg_drv.cdl, cdl/pcg_clamp_gs.cdl and
cdl/pcg_clamp_ref.cdl with the kit's sg13_lv models. Plain Python 3, no packages beyond the
standard library (runs under python3 or /opt/eda/bin/python3); needs ngspice and $PDK_ROOT.

| command | what | time (8 cores) |
|---|---|---|
| `python3 flow/pcg/report.py` | sweep + everything below -> reports/generator.md, generator-*.png | ~6 min |
| `python3 flow/pcg/report.py --no-sweep` | same, reusing reports/generator-sweep.csv | ~1 min |
| `python3 flow/pcg/sweep.py` | design exploration -> reports/generator-sweep.csv | ~5 min |
| `python3 flow/pcg/eq2.py [--corner slow]` | Eq. (2) with r_ds from pcg_drv's operating point | ~1 s |
| `python3 flow/pcg/check_ring.py [--fault noL\|swap\|probes\|weakclamp]` | DC and ring checks, exit 1 on failure | ~10 s |

| file | what |
|---|---|
| pcglib.py | CDL -> ngspice subcircuits, bench writers, parallel runner, measurements, clamp DC limits |
| ring.sp.tmpl, drv_op.sp.tmpl, clamp_iv.sp.tmpl | the deck templates |
| png.py | a tiny PNG line plotter (matplotlib is not installed) |

Each deck runs in its own temporary directory beside a copy of the kit's .spiceinit, with one
line added in front (`set num_threads=1`): eight decks at once with ngspice's default OpenMP
threads ran about 20 times slower.
