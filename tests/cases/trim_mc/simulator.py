# ============================================================================
# simulator.py  Stand-in for ngspice -p in the trim_mc session tests
# ============================================================================

import sys

mode = sys.argv[1]
answers = {
    "good":         "v(rfout) = 1.4858796082e-01",
    "garbled":      "v(rfout) = 1.48587#6082e-01",
    "missing":      "No. of Data Rows : 1",
    "error":        "Error: no such vector rfout",
    "transient_op": "Note: Transient op started\nv(rfout) = 1.4858796082e-01",
}

for line in sys.stdin:
    words = line.split()
    if not words:
        continue
    if words[0] == "echo":
        print(" ".join(words[1:]), flush=True)
    elif words[0] == "quit":
        break
    elif words[0] == "print":
        if mode == "dies":
            sys.exit(3)
        print(answers[mode], flush=True)
    else:
        print(f"ngspice -> {line.strip()}", flush=True)
