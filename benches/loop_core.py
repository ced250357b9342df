"""Loop deck without the monitor"""

from pathlib import Path

from benches import spice
from benches.preset import code_bits

ROOT = Path(__file__).resolve().parent.parent

STEP_S = 12.5e-12
LOAD_F = 200e-15
TAP_LOAD_F = 20e-15
MID_CODE = 32
PHASES = (0, 90, 180, 270)
CORE = "swap_core"


def trim_nets():
    """Trim code inputs of qdiv in port order, each tied to mid code."""
    nets = []
    for phase in PHASES:
        for edge in ("tr", "tf"):
            nets += ["code_hi" if (MID_CODE >> bit) & 1 else "code_lo" for bit in range(6)]
    return nets


def core(band, code):
    """Every loop block of pll_top except the monitor, ladder and comp."""
    bands = ["code_hi" if level else "code_lo" for level in code_bits(band, 4)]
    start = ["code_hi" if level else "code_lo" for level in code_bits(code)]
    taps = [f"tap{phase}{side}" for phase in PHASES for side in ("", "b")]
    clocks = [f"clk{phase}" for phase in PHASES]
    trims = trim_nets()
    return [
        f".subckt {CORE} ref_in preset code_hi code_lo {' '.join(clocks)} {' '.join(taps)}",
        "+ ib_comp clk_ref fb lock_err vdd vss",
        f"xbias code_hi {' '.join(start)} ib_cp ib_vco ib_div2 ib_qdiv ib_comp vpreset vdd vss bias",
        "xref ref_in clk_ref vdd vss ref_buf",
        "xpfd clk_ref fb up upb dn dnb lock_err vdd vss pfd",
        "xcp up upb dn dnb vcp preset vpreset ib_cp vdd vss cp",
        "xlpf vcp vtune vss lpf",
        f"xvco outp outn vtune {' '.join(bands)} ib_vco vdd vss vco",
        "xcoil outp outn vss coil",
        "xdiv2 outp outn d2p d2n ib_div2 vdd vss cml_div2",
        f"xqdiv d2p d2n {' '.join(clocks)} ck400 {' '.join(taps)}",
        *[f"+ {' '.join(trims[start:start + 12])}" for start in range(0, len(trims), 12)],
        "+ ib_qdiv vdd vss qdiv",
        "xfbdiv ck400 fb vdd vss tspc_div8",
        "cw_d2p d2p vss 15f",
        "cw_d2n d2n vss 15f",
        "cw_ck400 ck400 vss 10f",
        f".ends {CORE}",
    ]


def deck(where, band, code, vpreset_v, ref_delay_s, release_s, stop_s, data, saved):
    """The loop at the corner, held at the preset band and voltage until release_s."""
    taps = [f"tap{phase}{side}" for phase in PHASES for side in ("", "b")]
    clocks = [f"clk{phase}" for phase in PHASES]
    return [
        f"* loop without the monitor at {where.name}",
        *spice.preamble(where),
        f".include {ROOT / 'circuits' / 'coil.sp'}",
        "",
        *core(band, code),
        "",
        "* supply and tie cell",
        "vsup vdd 0 {vdd}",
        "xtie 0 0 vdd vdd code_hi code_lo sky130_fd_sc_hd__conb_1",
        "",
        "* reference from 50 ohm with 100 ps edges",
        f"vref refsrc 0 pulse(0 {{vdd}} {ref_delay_s:.6e} 100p 100p 9.9n 20n)",
        "rref refsrc ref_in 50",
        "",
        "* preset through a kit buffer",
        f"vpre prein 0 pwl(0 {{vdd}} {release_s:.6e} {{vdd}} {release_s + 100e-12:.6e} 0)",
        "xbufpre prein 0 0 vdd vdd preset sky130_fd_sc_hd__buf_2",
        "",
        "* blocks under test",
        f"xpll ref_in preset code_hi code_lo {' '.join(clocks)} {' '.join(taps)}",
        f"+ ib_comp clk_ref fb lock_err vdd 0 {CORE}",
        "",
        "* loads",
        "* The diode stands for the comparator's bias input, and 20 fF on each tap for the monitor.",
        "xlcmp ib_comp ib_comp 0 0 sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58",
        "xlock lock_err 0 0 vdd vdd lock_seen sky130_fd_sc_hd__buf_2",
        *[f"cload{phase} clk{phase} 0 {LOAD_F:.3e}" for phase in PHASES],
        *[f"ctap_{tap} {tap} 0 {TAP_LOAD_F:.3e}" for tap in taps],
        "",
        "* start the filter at the preset level, which the preset switch then holds",
        f".ic v(xpll.vcp)={vpreset_v:.4f} v(xpll.vtune)={vpreset_v:.4f} v(xpll.xlpf.zero)={vpreset_v:.4f}",
        "",
        "* kick the tank and the first divider off their balance points",
        "ikick xpll.outn xpll.outp pulse(0 1m 0 50p 50p 250p 1)",
        "ikickdiv xpll.d2n xpll.d2p pulse(0 100u 0 50p 50p 250p 1)",
        "",
        ".options method=trap klu",
        ".save " + " ".join(saved),
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=12",
        f"tran {STEP_S / 2:.4g} {stop_s:.6g} 0 {STEP_S:.4g}",
        "rusage trantime tranpoints",
        f"wrdata {data} " + " ".join(saved),
        ".endc",
    ]
