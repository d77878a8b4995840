"""Run inside KLayout (`klayout -rm kudu_pulse/pcells/register.py`) to register the
`kudu_pulse` PCell library.  It finds the package beside this file and the
project's .venv (ortools, z3) without any environment set-up."""
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
for site in sorted((ROOT / ".venv" / "lib").glob("python*/site-packages")):
    if str(site) not in sys.path:
        sys.path.append(str(site))       # after KLayout's own klayout package
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from kudu_pulse.pcells.library import register  # noqa: E402

register()
