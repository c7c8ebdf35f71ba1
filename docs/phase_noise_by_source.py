# This script generated docs/phase-noise-by-source.png: the DCO's phase noise by source, an ESTIMATE
# from the ISF extraction of model/isf.py (charge kicks, vreg pulses, frozen-phase .noise) combined
# by model/budget.py. Run from the project root after `python3 -m model.isf --vreg V` at the corner:
#     python3 docs/phase_noise_by_source.py [build/runs/isf/tt/isf.json]
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from model import budget  # noqa: E402

src = Path(sys.argv[1]) if len(sys.argv) > 1 else ROOT / "build/runs/isf/tt/isf.json"
ex = budget.load_extraction(src)
text, rj = budget.report(ex, f"isf/{ex.get('corner')}")
print(text)
budget.plot(rj, ROOT / "docs/phase-noise-by-source.png",
            f"DCO phase noise by source, estimate (ISF x .noise, run isf/{ex.get('corner')}, "
            f"{ex['f0_hz'] / 1e9:.2f} GHz)")
