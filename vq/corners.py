"""Corners for the block benches: the lock's three, and the crossings visited outside CI."""

CORNERS = {
    "tt": dict(process="tt", vdd=1.8, temp=27, res="nom", cap="nom"),
    "ss": dict(process="ss", vdd=1.62, temp=-20, res="high", cap="high"),
    "ff": dict(process="ff", vdd=1.98, temp=100, res="low", cap="low"),
    # crossings
    "ss_hot": dict(process="ss", vdd=1.62, temp=100, res="high", cap="high"),
    "ff_cold": dict(process="ff", vdd=1.98, temp=-20, res="low", cap="low"),
    "ff_hot_lowv": dict(process="ff", vdd=1.62, temp=100, res="low", cap="low"),
    "ss_rc_low": dict(process="ss", vdd=1.62, temp=-20, res="low", cap="low"),
    "ff_rc_high": dict(process="ff", vdd=1.98, temp=100, res="high", cap="high"),
}

_RESCAP = {"nom": "typical", "high": "high", "low": "low"}


def header(name, pdk_root):
    """SPICE lines that load the kit's models for one corner (the fast 'combined' set)."""
    corner = CORNERS[name]
    base = f"{pdk_root}/sky130A/libs.tech/combined"
    process = corner["process"]
    rescap = f"res_{_RESCAP[corner['res']]}__cap_{_RESCAP[corner['cap']]}"
    lines = [
        ".param MC_MM_SWITCH=0 MC_PR_SWITCH=0",
        ".param corner_factor=1 process_mc_factor=1 mismatch_factor=1",
        f".include {base}/continuous/parameters_fet_{process}.spice",
        f".include {base}/continuous/parameters_res_{corner['res']}.spice",
        f".include {base}/continuous/parameters_cap_{corner['cap']}.spice",
    ]
    for part in ("models_global", "models_fet", "models_bjt", "models_diodes",
                 "models_resistors", "models_capacitors"):
        lines.append(f".include {base}/continuous/{part}.spice")
    lines += [
        f".include {base}/corners/{process}.spice",
        f".include {base}/corners/{process}/specialized_cells.spice",
        f".include {base}/rescap/{rescap}.spice",
        f".include {base}/rescap/{rescap}__lin.spice",
        f".temp {corner['temp']}",
        f".param vdd={corner['vdd']}",
    ]
    return "\n".join(lines) + "\n"
