# Monte Carlo: one ngspice session against one process per sample

Cell spblc_x1 (extracted), typ, 20 samples each way, measured side by side in one run of
`.venv/bin/python benchmarks/mc_session.py --cell spblc_x1 --samples 20`.

One session is **2.3x** the samples per second of one process per sample.
