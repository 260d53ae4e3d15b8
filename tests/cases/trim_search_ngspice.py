#!/usr/bin/env python3
# ============================================================================
# trim_search_ngspice.py  --  stand-in for ngspice in the trim search tests
# ============================================================================
import os
import re
import sys

deck = open(sys.argv[-1]).read()
bits = dict(re.findall(r"^alterparam code(\d) = ([01])$", deck, re.M))
code = sum(int(bits[str(bit)]) << bit for bit in range(4))
figures = re.search(r"^print tpeak_ns pulse_mv > (\S+)$", deck, re.M).group(1)

# TRIM_SEARCH_PEAKS holds sixteen peaking times in ns, or a failure by name
outcome = os.environ["TRIM_SEARCH_PEAKS"].split(",")[code]
if outcome == "error":
    print("Error: measure tmax_s failed")
elif outcome == "crash":
    sys.exit(1)
elif outcome == "silent":
    pass
elif outcome == "flat":
    with open(figures, "w") as file:
        file.write("tpeak_ns = 2.972500000e+02\npulse_mv = 0.000000000e+00\n")
else:
    with open(figures, "w") as file:
        file.write(f"tpeak_ns = {float(outcome):.9e}\npulse_mv = 8.200000000e+01\n")
