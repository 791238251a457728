"""Post script of the trim bench: prints trim.error_pct (magnitude, %) and trim.code.

Reads the five runs of benches/trim.sp: code 32, which predicts a code; that code, which predicts
again; the second code with its two neighbours. The trimmed code is the run nearest 32.768 kHz."""
from oscpost import T_TARGET, codes, run_period, show

tried = codes("trim_codes.raw", 5)
runs = {}
for code, name in zip(tried, ["trim_c32.raw", "trim_pick1.raw", "trim_pick0.raw", "trim_pickm.raw", "trim_pickp.raw"]):
    period, i_ref, _, _ = run_period(name)
    runs[code] = period
    print(f"# code {code}: period {period * 1e6:.4f} us, {1e-3 / period:.4f} kHz, reference {i_ref * 1e9:.3f} nA")
best = min(tried, key=lambda c: abs(runs[c] - T_TARGET))
error = abs(T_TARGET / runs[best] - 1) * 100
show("code", best)
show("error_pct", error)
