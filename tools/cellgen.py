def fet(name, drain, gate, source, kind, width, length=0.15, m=1):
    body = "vss" if kind == "n" else "vdd"
    model = "sky130_fd_pr__nfet_01v8" if kind == "n" else "sky130_fd_pr__pfet_01v8"
    area = round(0.29 * width, 4)
    perimeter = round(2 * (width + 0.29), 4)
    multiplier = f" mult={m} m={m}" if m > 1 else ""
    return (f"X{name} {drain} {gate} {source} {body} {model} w={width} l={length}{multiplier} "
            f"ad={area} as={area} pd={perimeter} ps={perimeter}")


def inv(name, a, y, wn=0.42, wp=0.84, m=1):
    return [fet(name + "n", y, a, "vss", "n", wn, m=m), fet(name + "p", y, a, "vdd", "p", wp, m=m)]


def tg(name, a, b, enable, enable_b):
    return [fet(name + "n", a, enable, b, "n", 0.42), fet(name + "p", a, enable_b, b, "p", 0.42)]


def flop(prefix, d, q, ck, ckb, wn=0.42, wp=0.84):
    # master transparent while ck is low, slave while ck is high
    master, master_b, slave = prefix + "_m", prefix + "_mb", prefix + "_s"
    lines = []
    lines += tg(prefix + "ti", d, master, ckb, ck)
    lines += inv(prefix + "im", master, master_b)
    lines += [fet(prefix + "fmp1", prefix + "_fa", master_b, "vdd", "p", 0.42),
              fet(prefix + "fmp2", master, ckb, prefix + "_fa", "p", 0.42),
              fet(prefix + "fmn1", master, ck, prefix + "_fb", "n", 0.42),
              fet(prefix + "fmn2", prefix + "_fb", master_b, "vss", "n", 0.42)]
    lines += tg(prefix + "ts", master_b, slave, ck, ckb)
    lines += inv(prefix + "io", slave, q, wn, wp)
    lines += [fet(prefix + "fsp1", prefix + "_fc", q, "vdd", "p", 0.42),
              fet(prefix + "fsp2", slave, ck, prefix + "_fc", "p", 0.42),
              fet(prefix + "fsn1", slave, ckb, prefix + "_fd", "n", 0.42),
              fet(prefix + "fsn2", prefix + "_fd", q, "vss", "n", 0.42)]
    return lines


def nor(name, inputs, y, wn=0.42, wp=0.84):
    lines = []
    previous = "vdd"
    for index, a in enumerate(inputs):
        following = y if index == len(inputs) - 1 else f"{name}_p{index}"
        lines.append(fet(f"{name}p{index}", following, a, previous, "p", wp))
        previous = following
    for index, a in enumerate(inputs):
        lines.append(fet(f"{name}n{index}", y, a, "vss", "n", wn))
    return lines
