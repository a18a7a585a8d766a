"""Writes benches/counter.inc, the pixel counter that loads the channel's supply in the channel bench."""

from pathlib import Path

BITS = 16
# loaded value 0x7ffe: bit 0 and the top bit cleared, the rest set
LOADED = 0x7FFE


def netlist():
    lines = [
        "* written by benches/counter_netlist.py",
        "* the pixel's 16-bit ripple counter of kit scan flops with set and reset, counting hits at count",
        "* load_b low loads 0x7ffe, so the second hit after its release toggles all sixteen bits",
        ".subckt pixel_counter count load_b vdd vss",
        "xhit_buffer clock0 count vdd vss sg13g2_buf_1",
    ]
    for bit in range(BITS):
        clock = "clock0" if bit == 0 else f"qb{bit - 1}"
        set_b, reset_b = ("load_b", "vdd") if LOADED >> bit & 1 else ("vdd", "load_b")
        lines.append(f"xbit{bit} q{bit} qb{bit} {clock} qb{bit} {reset_b} vss vss {set_b} vdd vss sg13g2_sdfbbp_1")
    lines += ["", "* wire estimates"]
    for bit in range(BITS):
        lines += [f"cwire_q{bit} q{bit} vss 2f", f"cwire_qb{bit} qb{bit} vss 3f"]
    lines.append(".ends")
    return "\n".join(lines) + "\n"


if __name__ == "__main__":
    Path(__file__).with_name("counter.inc").write_text(netlist())
