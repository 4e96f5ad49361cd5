import os
import tomllib
from pathlib import Path

LIMITS = Path(__file__).resolve().parent.parent / "signoff" / "indaq.limits.toml"
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
MODELS = str(PDK_ROOT / "asap7" / "models" / "ngspice" / "7nm_{}.pm")
OSDI = PDK_ROOT / "asap7" / "models" / "osdi" / "bsimcmg.osdi"


def corners(path=LIMITS):
    """The sign-off corners, from the locked limits, for bench runs outside the sign-off tool."""
    with open(path, "rb") as handle:
        table = tomllib.load(handle)["corner"]
    return {c["name"]: dict(process=c["process"], vdd=c["vdd"], temp=c["temp"], rscale=c["params"]["rscale"],
                            cscale=c["params"]["cscale"]) for c in table}


CORNERS = corners()
