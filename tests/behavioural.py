"""Behavioural tx_lane for bench plumbing tests: XSPICE data path, Thevenin driver."""

from voltlaunch import lanegen, ports

TAP_ORDER = ("PRE_T", "PRE_C", "MAIN_T", "MAIN_C", "POST_T", "POST_C")
SWAP = {"PRE_T": "PRE_C", "PRE_C": "PRE_T", "MAIN_T": "MAIN_C", "MAIN_C": "MAIN_T",
        "POST_T": "POST_C", "POST_C": "POST_T"}

MODELS = """.model bin adc_bridge(in_low={half} in_high={half} rise_delay=10p fall_delay=10p)
.model bout dac_bridge(out_low=0 out_high={vdd} out_undef={half} input_load=0 t_rise=30p t_fall=30p)
.model flop d_dff(clk_delay=20p set_delay=20p reset_delay=20p ic=0 rise_delay=10p fall_delay=10p)
.model hold d_dlatch(data_delay=20p enable_delay=20p set_delay=20p reset_delay=20p ic=0 rise_delay=10p fall_delay=10p)
.model and2 d_and(rise_delay=10p fall_delay=10p input_load=1e-15)
.model or2 d_or(rise_delay=10p fall_delay=10p input_load=1e-15)
.model inv d_inverter(rise_delay=10p fall_delay=10p input_load=1e-15)
"""


def mux(name, high, low, clock, out):
    """out = high while clock is high, low while it is low."""
    return [f"a{name}h [{clock} {high}] {name}_h and2",
            f"a{name}l [{clock}_n {low}] {name}_l and2",
            f"a{name}o [{name}_h {name}_l] {out} or2"]


def ser2(name, a, b, clock, out):
    return [f"a{name}fa {a} {clock} NULL NULL {name}_fa NULL flop",
            f"a{name}fb {b} {clock} NULL NULL {name}_fb NULL flop",
            f"a{name}lb {name}_fb {clock}_n NULL NULL {name}_lb NULL hold",
            ] + mux(name, f"{name}_lb", f"{name}_fa", clock, out)


def tx_lane(vdd, rout=50.0):
    data = [f"D{j}" for j in range(16)]
    clocks = ["CK156", "CK312", "CK625", "CK1250"]
    names = data + clocks + ["PADP", "PADN"] + ports.all_select_ports() + ports.trim_ports()
    lines = [".subckt tx_lane"] + lanegen.wrap(names + ["VDD", "VSS"])
    lines += MODELS.format(half=vdd / 2, vdd=vdd).splitlines()
    lines.append("ain [" + " ".join(data + clocks) + "] ["
                 + " ".join([f"g{j}" for j in range(16)] + ["c156", "c312", "c625", "c1250"]) + "] bin")
    for clock in ("c156", "c312", "c625", "c1250"):
        lines.append(f"a{clock}n {clock} {clock}_n inv")
    for j in range(8):
        lines += ser2(f"s16_{j}", f"g{j}", f"g{j + 8}", "c156", f"e8_{j}")
    for j in range(4):
        lines += ser2(f"s8_{j}", f"e8_{j}", f"e8_{j + 4}", "c312", f"e4_{j}")
    lines += ser2("s4e", "e4_0", "e4_2", "c625", "ev")
    lines += ser2("s4o", "e4_1", "e4_3", "c625", "od")

    # retimed taps
    lines += [
        "aro od c1250_n NULL NULL ro NULL hold",
        "are ev c1250_n NULL NULL re NULL hold",
        "afe ev c1250 NULL NULL fe NULL flop",
        "afo od c1250 NULL NULL fo NULL flop",
        "arfo fo c1250_n NULL NULL rfo NULL hold",
    ]
    lines += mux("pre", "ro", "ev", "c1250", "pre")
    lines += mux("main", "re", "fo", "c1250", "main")
    lines += mux("post", "rfo", "fe", "c1250", "post")
    for tap in ("pre", "main", "post"):
        lines.append(f"a{tap}n {tap} {tap}_n inv")
    lines.append("aout [pre pre_n main main_n post post_n] ["
                 + " ".join(f"t_{tap.lower()}" for tap in TAP_ORDER) + "] bout")

    # analog copies of the probed nets
    lines.append("aprobe [e8_0 e4_0 ev] [d8_0 d4_0 e] bout")

    # Thevenin legs of 24 segments
    for leg, pad, mapping in (("p", "PADP", lambda tap: tap), ("n", "PADN", lambda tap: SWAP[tap])):
        terms = [f"v(S{segment}_{tap})*v(t_{mapping(tap).lower()})"
                 for segment in range(24) for tap in TAP_ORDER]
        lines.append(f"b{leg} th{leg} 0 V={{({'+'.join(terms)})/({vdd}*24)}}")
        lines.append(f"r{leg} th{leg} {pad} {rout}")
    lines.append(".ends tx_lane")
    return "\n".join(lines) + "\n"
