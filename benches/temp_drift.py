"""Post script of the temp_drift bench: prints temp_drift.max_change_pct (magnitude, %).

Reads the runs of benches/temp_drift.sp at 27, 0 and 70 C with the code trimmed at 27 C, and echoes
each temperature with its frequency (a temperature-dependent quantity, so that a run whose
temperature did not change shows it)."""
from oscpost import codes, run_period, show

code = codes("temp_code.raw", 1)[0]
freq = {}
for temp in (27, 0, 70):
    period, i_ref, _, _ = run_period(f"temp_{temp}.raw")
    freq[temp] = 1.0 / period
    print(f"# {temp} C: code {code}, {freq[temp] * 1e-3:.4f} kHz, reference {i_ref * 1e9:.3f} nA")
if len({round(i, 15) for i in freq.values()}) < 3:
    raise SystemExit("error: two temperatures gave the same frequency: the temperature did not act")
show("code", code)
show("f27_khz", freq[27] * 1e-3)
show("max_change_pct", max(abs(freq[t] / freq[27] - 1) * 100 for t in (0, 70)))
