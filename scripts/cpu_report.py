"""CPU seconds that the bench scripts printed in the last sign-off run, and their sum."""

import json
import pathlib
import sys

report = pathlib.Path(sys.argv[1] if len(sys.argv) > 1 else "build/signoff/dll/report.json")
figures = json.loads(report.read_text())["figures"]
found = {name: value for name, value in figures.items() if name.endswith("bench_cpu_s") and isinstance(value, (int, float))}
for name, value in sorted(found.items()):
    print(f"{name}: {value / 60:.1f} min")
print(f"bench scripts: {len(found)} runs, {sum(found.values()) / 60:.1f} core-minutes")
