"""CPU seconds that the bench scripts printed in the last sign-off run, and their sum.

The deck benches (line, pd, bias, div) print no CPU of their own; the total of every process of the run is the line
that `times` prints before this report in .ci/run.
"""

import pathlib
import re
import sys

runs = pathlib.Path(sys.argv[1] if len(sys.argv) > 1 else "build/signoff/dll/spec")
found = {}
for log in sorted(runs.glob("*/*/command.log")):
    values = re.findall(r"(?m)^bench_cpu_s = ([0-9.]+)$", log.read_text(errors="replace"))
    if values:
        found[f"{log.parent.parent.name} {log.parent.name}"] = float(values[-1])
for name, seconds in found.items():
    print(f"{name}: {seconds / 60:.1f} min")
print(f"bench scripts: {len(found)} runs, {sum(found.values()) / 60:.1f} core-minutes")
