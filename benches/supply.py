"""Post script of the supply bench: prints supply.sensitivity_pct_per_v (magnitude, %/V).

Reads the runs of benches/supply.sp at 1.8, 1.5 and 1.95 V (corner temperature, code trimmed at
27 C and 1.8 V); the figure is the largest |f(V)/f(1.8) - 1| / |V - 1.8|, in % per volt."""
from oscpost import codes, run_period, show

code = codes("supply_code.raw", 1)[0]
freq = {}
for name, volts in (("1v80", 1.8), ("1v50", 1.5), ("1v95", 1.95)):
    period, i_ref, _, _ = run_period(f"supply_{name}.raw")
    freq[volts] = 1.0 / period
    print(f"# {volts} V: code {code}, {freq[volts] * 1e-3:.4f} kHz, reference {i_ref * 1e9:.3f} nA")
show("code", code)
show("sensitivity_pct_per_v", max(abs(freq[v] / freq[1.8] - 1) * 100 / abs(v - 1.8) for v in (1.5, 1.95)))
