"""Kit model lines for the block scripts, built from sky130.lib.spice as signoff builds them."""
import os
import re
from pathlib import Path

KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/combined"


def section(path, name):
    body = re.search(rf"^\.lib {name}[ \t]*$(.*?)^\.endl", path.read_text(), re.S | re.M)[1]
    for line in body.split("\n"):
        words = [word.strip("\"'") for word in line.split()]
        if line.startswith(".lib "):
            yield from section(path.parent / words[1], words[2])
        elif line.startswith(".include "):
            yield f".include {path.parent / words[1]}"
        elif line.startswith("."):
            yield line


def header(process, temp, vdd, passives="typical", seed=None):
    """passives is typical, high or low; a seed draws one mismatch sample."""
    text = "\n".join(section(KIT / "sky130.lib.spice", process + ("_mm" if seed else "")))

    # the kit pairs its passive corners with typical transistors only
    if passives != "typical":
        text = text.replace("res_nom", f"res_{passives}").replace("cap_nom", f"cap_{passives}")
        text = text.replace("res_typical__cap_typical", f"res_{passives}__cap_{passives}")
    return text + f"\n.option seed={seed or 1}\n.temp {temp}\n.param vdd={vdd}\n"


FRONT_END = ["sensor_core", "opamp_n", "opamp_p", "offset_dac", "ina"]


def front_end(root):
    """Core, offset dac and amplifier at code 8 with the bench sources of the channel."""
    circuits = "\n".join(f".include {root}/circuits/{name}.spice" for name in FRONT_END)
    return f"""{circuits}
vdd VDD 0 {{vdd}}
iref IREF 0 2u
rref IREF 0 50meg
vref vref_source 0 0.9
rvref vref_source VREF 100
vcode3 code3_source 0 {{vdd}}
rcode3 code3_source CODE3 1k
rcode2 CODE2 0 1k
rcode1 CODE1 0 1k
rcode0 CODE0 0 1k
xcore VDD 0 IREF E1 E8 VBP VBC sensor_core
xdac VDD 0 VBP VBC VREF CODE0 CODE1 CODE2 CODE3 VOCM VAG VOFF offset_dac
xina VDD 0 VBP VBC E1 E8 VOCM VOFF INA_OUT ina"""
