#!/usr/bin/env python3
"""Test of the DC-figure reader (benches/dcfig.py) on the cases of tests/cases/dc_reader/ (written by
their generator gen.py there): sweeps of unequal range and step must give the front end's own tap,
offset and threshold lines (design review of the training round, T2), and a tap line bent by 1 mV
must be refused. Prints PASS or FAIL a case; exit 1 on any FAIL."""
import os
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases", "dc_reader")
SETS = "0,16,64;32,8,64;63,0,64;0,16,32;0,0,96"


def reader(case):
    files = [os.path.join(CASES, case, f"dc_{i}.dat") for i in range(5)]
    r = subprocess.run([sys.executable, os.path.join(ROOT, "benches", "dcfig.py"), SETS] + files,
                       capture_output=True, text=True)
    figs = {}
    for line in r.stdout.splitlines():
        if "=" in line and not line.startswith("#"):
            k, v = line.split("=")
            figs[k.strip()] = float(v)
    return r.returncode, figs, r.stderr


failed = 0


def check(name, ok, detail=""):
    global failed
    print(f"{'PASS' if ok else 'FAIL'}: {name}{': ' + detail if detail else ''}")
    failed += not ok


rc, f, err = reader("unequal")
check("unequal sweeps: reader ends", rc == 0, err.strip())
for key, want, tol in (("tap_mv_per_code", 1.440, 0.005), ("ofs_mv_per_code", -1.767, 0.005),
                       ("err_mv_per_code", 6.670, 0.01), ("err_mv_code0", 0.8, 0.05),
                       ("sum_offset_mv", -0.9, 0.01)):
    got = f.get(key)
    check(f"unequal sweeps: {key}", got is not None and abs(got - want) <= tol, f"{got} (known {want})")
rc, f, err = reader("bent")
check("tap line bent by 1 mV is refused", rc == 1 and "fitted line" in err, err.strip() or f"exit {rc}")
sys.exit(1 if failed else 0)
