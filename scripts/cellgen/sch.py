PINS = {
    "nmos": {"D": (20, -30), "G": (-20, 0), "S": (20, 30), "B": (20, 0)},
    "pmos": {"S": (20, -30), "D": (20, 30), "G": (-20, 0), "B": (20, 0)},
    "cmim": {"P": (0, -30), "M": (0, 30)},
    "rsil": {"P": (0, -30), "M": (0, 30)},
    "capa": {"P": (0, -30), "M": (0, 30)},
}
SYM = {"nmos": "sg13g2_pr/sg13_lv_nmos.sym", "pmos": "sg13g2_pr/sg13_lv_pmos.sym",
       "cmim": "sg13g2_pr/cap_cmim.sym", "rsil": "sg13g2_pr/rsil.sym", "capa": "capa.sym"}


def attrs(kind, name, p):
    if kind in ("nmos", "pmos"):
        model = "sg13_lv_" + kind
        return (f"name={name} l={p['l']} w={p['w']} ng={p.get('ng', 1)} m={p.get('m', 1)} "
                f"model={model} spiceprefix=X")
    if kind == "cmim":
        return f"name={name} model=cap_cmim w={p['w']} l={p['l']} m={p.get('m', 1)} spiceprefix=X"
    if kind == "rsil":
        return (f"name={name} w={p['w']} l={p['l']} model=rsil body={p.get('body', 'VSS')} "
                f"spiceprefix=X b={p.get('b', 0)} m={p.get('m', 1)}")
    if kind == "capa":
        return f"name={name} m=1 value={p['value']}"
    raise ValueError(kind)


def write(path, ports, devices, rows=6):
    """ports: [(dir, label)], dir in i/o/io. devices: [(kind, name, params, pins, note)]."""
    out = ["v {xschem version=3.4.7 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}"]
    texts, comps = [], []
    label = 0
    count = {"M": 0, "C": 0, "R": 0}
    renamed = []
    for kind, name, p, pins, note in devices:
        if not name.startswith("Cw"):
            count[name[0]] += 1
            name = f"{name[0]}{count[name[0]]}"
        renamed.append((kind, name, p, pins, note))
    for k, (kind, name, p, pins, note) in enumerate(renamed):
        col, row = divmod(k, rows)
        x = 180 + 460 * col
        y = -240 + 150 * row
        if note:
            texts.append(f"T {{{note}}} {x + 50} {y - 25} 0 0 0.2 0.2 {{}}")
        comps.append(f"C {{{SYM[kind]}}} {x} {y} 0 0 {{{attrs(kind, name, p)}}}")
        assert set(pins) == set(PINS[kind]), (name, pins)
        for pin, (dx, dy) in PINS[kind].items():
            label += 1
            comps.append(f"C {{lab_pin.sym}} {x + dx} {y + dy} 0 0 {{name=l{label} lab={pins[pin]}}}")
    sym = {"i": "ipin.sym", "o": "opin.sym", "io": "iopin.sym"}
    for k, (d, lab) in enumerate(ports):
        x = 40 if d != "o" else 0
        comps.append(f"C {{{sym[d]}}} {x - 200} {-200 + 30 * k} 0 0 {{name=p{k + 1} lab={lab}}}")
    open(path, "w").write("\n".join(out + texts + comps) + "\n")
