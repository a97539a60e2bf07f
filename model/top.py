"""SCIRE receiver top as the model and the lane instantiate it."""
import pathlib

ROOT = pathlib.Path(__file__).resolve().parent.parent

# the limiter's swing code while no logic drives it: about 470 mV, near the long channel's low-frequency level
SWING_CODE = 8


def code_bits(code):
    return [(code >> bit) & 1 for bit in (4, 3, 2, 1, 0)]


def cut_subckt(name, kept, extra=()):
    """The receiver top under another name, with only the instances that `kept` accepts, and extra
    lines at its end."""
    lines, keep = [], False
    for line in (ROOT / "spice" / "scire_rx.sp").read_text().splitlines():
        if line.startswith("+"):
            if keep:
                lines.append(line)
            continue
        word = line.split()[0] if line.strip() else ""
        keep = not word.startswith("x") or kept(word)
        if word == ".ends":
            lines += list(extra)
        if keep:
            lines.append(line.replace(".subckt scire_rx", f".subckt {name}"))
    return "\n".join(lines) + "\n"


def sources(codes, swing=SWING_CODE, trim=0):
    """Code bits, stage enables and the adaptation's controls as the logic would drive them: the
    limiter on, the detectors in high-pass mode on the equalised signal, the comparison unswapped and
    the trim at a code of -128..127 (two's complement bits)."""
    trim &= 0xFF
    lines = []
    for stage, code in enumerate(codes, start=1):
        for bit, value in zip((4, 3, 2, 1, 0), code_bits(code)):
            lines.append(f"va{stage}_{bit} a{stage}_{bit} 0 {{{'vdd_lv' if value else 0}}}")
    lines += [f"ven{stage} en{stage} 0 {{{'vdd_lv' if codes[stage - 1] else 0}}}" for stage in (2, 3)]
    lines += [f"vsw{bit} sw{bit} 0 {{{'vdd_lv' if (swing >> bit) & 1 else 0}}}" for bit in range(4)]
    lines += ["vswen swen 0 {vdd_lv}", "vlf lf 0 0", "vcal cal 0 0", "vswap swap 0 0"]
    lines += [f"vt{bit} t{bit} 0 {{{'vdd_lv' if (trim >> bit) & 1 else 0}}}" for bit in range(8)]
    return "\n".join(lines)


PORTS = """pad_p pad_n ck_p ck_n rst en en2 en3
+ a1_4 a1_3 a1_2 a1_1 a1_0 a2_4 a2_3 a2_2 a2_1 a2_0 a3_4 a3_3 a3_2 a3_1 a3_0
+ sw3 sw2 sw1 sw0 swen lf cal swap t7 t6 t5 t4 t3 t2 t1 t0 compare
+ {words}
+ clk_par clk_word vcc vdd_lv 0"""


def held_inputs(codes, clock_swing=0.25):
    """Supplies, the bench clock held at one level through 50 ohm a side, reset and enable high, and
    the logic's controls, for an operating point of part of the receiver."""
    return f"""vsupply vcc 0 {{vdd}}
vsupply_lv vdd_lv 0 {{vdd_lv}}
vckp ckpo 0 {{vdd - 0.2 - {clock_swing}}}
vckn ckno 0 {{vdd - 0.2 + {clock_swing}}}
rckp ckpo ck_p 50
rckn ckno ck_n 50
vrst rst 0 {{vdd_lv}}
ven en 0 {{vdd_lv}}
{sources(codes)}"""
