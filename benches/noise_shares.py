import os
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from taypix.noise import read_raw, shares  # noqa: E402

folder = Path(os.environ["SIGNOFF_DIR"])
log = (folder / "run.log").read_text()
gain = re.findall(r"(?m)^gain_uv_per_e\s*=\s*(\S+)", log)
if len(gain) != 1:
    sys.exit("the noise bench printed no single gain_uv_per_e")
volts_per_electron = float(gain[0]) * 1e-6
table = shares(read_raw((folder / "noise.raw").read_text()))
for device, volts in list(table.items())[:10]:
    print(f"share_{re.sub(r'[^0-9a-z_]', '_', device.lower())}_e = {volts / volts_per_electron:.2f}")
