"""fp_dac schematic from the tap table."""

import argparse
import os
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "model"))
import fit_params

# Sheet and head resistance of rppd, from the kit's model card, for the note on the schematic
SHEET_OHM = 260.0
HEAD_OHM_UM = 35.0

TEMPLATE = """\
v {{xschem version=3.4.5 file_version=1.2}}
G {{}}
K {{}}
V {{}}
S {{}}
E {{}}
T {{fp_dac}} -400 -300 0 0 0.5 0.5 {{}}
T {{Written by xschem/fp_dac_sch.py from spice/fp_dac_taps.txt, so edit those two files instead.}} -400 -260 0 0 0.2 0.2 {{}}
T {{Code k selects tap k, units(k) units above VREFL, so OUT = VREFL + units(k) (VREFH - VREFL)/{units}. Tap 0 is VREFL itself, and the units above tap 63 are never tapped.}} -400 120 0 0 0.2 0.2 {{}}
T {{Every on switch carries the logic rail on its gate, so supply ripple couples into the string through the gate capacitance.}} -400 140 0 0 0.2 0.2 {{}}
T {{The low string impedance, the narrow switches and the VSS shields under the node wires keep that ripple small at OUT.}} -400 160 0 0 0.2 0.2 {{}}
T {{{ohms} ohm units, {kohms} k string; the taps follow spice/fp_dac_taps.txt}} 30 -10 0 0 0.2 0.2 {{}}
T {{narrow switches, 0.78 V gate drive or more at 1.08 V; only a PMOS gate loads OUT}} 360 -10 0 0 0.2 0.2 {{}}
T {{bit 1}} 660 190 0 0 0.2 0.2 {{}}
T {{bit 2}} 960 -10 0 0 0.2 0.2 {{}}
T {{bit 3}} 1260 190 0 0 0.2 0.2 {{}}
T {{bit 4}} 1560 -10 0 0 0.2 0.2 {{}}
T {{bit 5}} 1860 190 0 0 0.2 0.2 {{}}
T {{complement drivers, at most 32 switch gates each}} 360 490 0 0 0.2 0.2 {{}}
T {{complement drivers}} 360 690 0 0 0.2 0.2 {{}}
T {{0.95 pF filters ripple coupled near OUT above a few MHz; the tree settles it in about 10 ns}} 1030 490 0 0 0.2 0.2 {{}}
C {{iopin.sym}} -400 -200 0 0 {{name=p1 lab=VDD}}
C {{iopin.sym}} -400 -170 0 0 {{name=p2 lab=VSS}}
C {{iopin.sym}} -400 -140 0 0 {{name=p3 lab=VREFH}}
C {{iopin.sym}} -400 -110 0 0 {{name=p4 lab=VREFL}}
C {{iopin.sym}} -400 -80 0 0 {{name=p5 lab=D0}}
C {{iopin.sym}} -400 -50 0 0 {{name=p6 lab=D1}}
C {{iopin.sym}} -400 -20 0 0 {{name=p7 lab=D2}}
C {{iopin.sym}} -400 10 0 0 {{name=p8 lab=D3}}
C {{iopin.sym}} -400 40 0 0 {{name=p9 lab=D4}}
C {{iopin.sym}} -400 70 0 0 {{name=p10 lab=D5}}
C {{iopin.sym}} -400 100 0 0 {{name=p11 lab=OUT}}
C {{sg13g2_pr/rppd.sym}} 0 0 0 0 {{name=RU[{last}:0] w={w}e-6 l={l}e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}}
C {{lab_pin.sym}} 0 -30 0 0 {{name=p12 lab=VREFH,S[{last}:1]}}
C {{lab_pin.sym}} 0 30 0 0 {{name=p13 lab=S[{last}:1],VREFL}}
C {{sg13g2_pr/sg13_lv_nmos.sym}} 300 0 0 0 {{name=MS0[63:0] l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}}
C {{lab_pin.sym}} 320 -30 0 1 {{name=p14 lab={taps}}}
C {{lab_pin.sym}} 280 0 0 0 {{name=p15 lab=D0,D0B,D0,D0B,D0,D0B,D0,D0B,D0,D0B,D0,D0B,D0,D0B,D0,D0B,D0,D0B,D0,D0B,D0,D0B,D0,D0B,D0,D0B,D0,D0B,D0,D0B,D0,D0B,D0,D0B,D0,D0B,D0,D0B,D0,D0B,D0,D0B,D0,D0B,D0,D0B,D0,D0B,D0,D0B,D0,D0B,D0,D0B,D0,D0B,D0,D0B,D0,D0B,D0,D0B,D0,D0B}}
C {{lab_pin.sym}} 320 30 0 1 {{name=p16 lab=N1[31],N1[31],N1[30],N1[30],N1[29],N1[29],N1[28],N1[28],N1[27],N1[27],N1[26],N1[26],N1[25],N1[25],N1[24],N1[24],N1[23],N1[23],N1[22],N1[22],N1[21],N1[21],N1[20],N1[20],N1[19],N1[19],N1[18],N1[18],N1[17],N1[17],N1[16],N1[16],N1[15],N1[15],N1[14],N1[14],N1[13],N1[13],N1[12],N1[12],N1[11],N1[11],N1[10],N1[10],N1[9],N1[9],N1[8],N1[8],N1[7],N1[7],N1[6],N1[6],N1[5],N1[5],N1[4],N1[4],N1[3],N1[3],N1[2],N1[2],N1[1],N1[1],N1[0],N1[0]}}
C {{lab_pin.sym}} 320 0 0 1 {{name=p17 lab=VSS}}
C {{sg13g2_pr/sg13_lv_nmos.sym}} 600 200 0 0 {{name=MS1[31:0] l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}}
C {{lab_pin.sym}} 620 170 0 1 {{name=p18 lab=N1[31],N1[30],N1[29],N1[28],N1[27],N1[26],N1[25],N1[24],N1[23],N1[22],N1[21],N1[20],N1[19],N1[18],N1[17],N1[16],N1[15],N1[14],N1[13],N1[12],N1[11],N1[10],N1[9],N1[8],N1[7],N1[6],N1[5],N1[4],N1[3],N1[2],N1[1],N1[0]}}
C {{lab_pin.sym}} 580 200 0 0 {{name=p19 lab=D1,D1B,D1,D1B,D1,D1B,D1,D1B,D1,D1B,D1,D1B,D1,D1B,D1,D1B,D1,D1B,D1,D1B,D1,D1B,D1,D1B,D1,D1B,D1,D1B,D1,D1B,D1,D1B}}
C {{lab_pin.sym}} 620 230 0 1 {{name=p20 lab=N2[15],N2[15],N2[14],N2[14],N2[13],N2[13],N2[12],N2[12],N2[11],N2[11],N2[10],N2[10],N2[9],N2[9],N2[8],N2[8],N2[7],N2[7],N2[6],N2[6],N2[5],N2[5],N2[4],N2[4],N2[3],N2[3],N2[2],N2[2],N2[1],N2[1],N2[0],N2[0]}}
C {{lab_pin.sym}} 620 200 0 1 {{name=p21 lab=VSS}}
C {{sg13g2_pr/sg13_lv_nmos.sym}} 900 0 0 0 {{name=MS2[15:0] l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}}
C {{lab_pin.sym}} 920 -30 0 1 {{name=p22 lab=N2[15],N2[14],N2[13],N2[12],N2[11],N2[10],N2[9],N2[8],N2[7],N2[6],N2[5],N2[4],N2[3],N2[2],N2[1],N2[0]}}
C {{lab_pin.sym}} 880 0 0 0 {{name=p23 lab=D2,D2B,D2,D2B,D2,D2B,D2,D2B,D2,D2B,D2,D2B,D2,D2B,D2,D2B}}
C {{lab_pin.sym}} 920 30 0 1 {{name=p24 lab=N3[7],N3[7],N3[6],N3[6],N3[5],N3[5],N3[4],N3[4],N3[3],N3[3],N3[2],N3[2],N3[1],N3[1],N3[0],N3[0]}}
C {{lab_pin.sym}} 920 0 0 1 {{name=p25 lab=VSS}}
C {{sg13g2_pr/sg13_lv_nmos.sym}} 1200 200 0 0 {{name=MS3[7:0] l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}}
C {{lab_pin.sym}} 1220 170 0 1 {{name=p26 lab=N3[7],N3[6],N3[5],N3[4],N3[3],N3[2],N3[1],N3[0]}}
C {{lab_pin.sym}} 1180 200 0 0 {{name=p27 lab=D3,D3B,D3,D3B,D3,D3B,D3,D3B}}
C {{lab_pin.sym}} 1220 230 0 1 {{name=p28 lab=N4[3],N4[3],N4[2],N4[2],N4[1],N4[1],N4[0],N4[0]}}
C {{lab_pin.sym}} 1220 200 0 1 {{name=p29 lab=VSS}}
C {{sg13g2_pr/sg13_lv_nmos.sym}} 1500 0 0 0 {{name=MS4[3:0] l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}}
C {{lab_pin.sym}} 1520 -30 0 1 {{name=p30 lab=N4[3],N4[2],N4[1],N4[0]}}
C {{lab_pin.sym}} 1480 0 0 0 {{name=p31 lab=D4,D4B,D4,D4B}}
C {{lab_pin.sym}} 1520 30 0 1 {{name=p32 lab=N5[1],N5[1],N5[0],N5[0]}}
C {{lab_pin.sym}} 1520 0 0 1 {{name=p33 lab=VSS}}
C {{sg13g2_pr/sg13_lv_nmos.sym}} 1800 200 0 0 {{name=MS5[1:0] l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}}
C {{lab_pin.sym}} 1820 170 0 1 {{name=p34 lab=N5[1],N5[0]}}
C {{lab_pin.sym}} 1780 200 0 0 {{name=p35 lab=D5,D5B}}
C {{lab_pin.sym}} 1820 230 0 1 {{name=p36 lab=OUT,OUT}}
C {{lab_pin.sym}} 1820 200 0 1 {{name=p37 lab=VSS}}
C {{sg13g2_pr/sg13_lv_pmos.sym}} 300 500 0 0 {{name=MIP[5:0] l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}}
C {{lab_pin.sym}} 320 530 0 1 {{name=p38 lab=D5B,D4B,D3B,D2B,D1B,D0B}}
C {{lab_pin.sym}} 280 500 0 0 {{name=p39 lab=D5,D4,D3,D2,D1,D0}}
C {{lab_pin.sym}} 320 470 0 1 {{name=p40 lab=VDD}}
C {{lab_pin.sym}} 320 500 0 1 {{name=p41 lab=VDD}}
C {{sg13g2_pr/sg13_lv_nmos.sym}} 300 700 0 0 {{name=MIN[5:0] l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}}
C {{lab_pin.sym}} 320 670 0 1 {{name=p42 lab=D5B,D4B,D3B,D2B,D1B,D0B}}
C {{lab_pin.sym}} 280 700 0 0 {{name=p43 lab=D5,D4,D3,D2,D1,D0}}
C {{lab_pin.sym}} 320 730 0 1 {{name=p44 lab=VSS}}
C {{lab_pin.sym}} 320 700 0 1 {{name=p45 lab=VSS}}
C {{sg13g2_pr/cap_cmim.sym}} 1000 500 0 0 {{name=CO model=cap_cmim w=25e-6 l=25e-6 m=1 spiceprefix=X}}
C {{lab_pin.sym}} 1000 470 0 0 {{name=p46 lab=OUT}}
C {{lab_pin.sym}} 1000 530 0 0 {{name=p47 lab=VSS}}
"""


def schematic(table):
    units = table["units"]
    width, length = table["unit"]
    ohms = SHEET_OHM * length / (width + 0.006) + 2 * HEAD_OHM_UM / width
    nets = ["VREFL" if tap == 0 else f"S[{tap}]" for tap in table["taps"]]
    return TEMPLATE.format(units=units, ohms=f"{ohms:.0f}", kohms=f"{ohms * units / 1e3:.1f}",
                           last=units - 1, w=f"{width:g}", l=f"{length:g}", taps=",".join(reversed(nets)))


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--table", default=fit_params.TAP_TABLE)
    parser.add_argument("--out", default=os.path.join(ROOT, "xschem", "fp_dac.sch"))
    options = parser.parse_args()
    text = schematic(fit_params.read_tap_file(options.table))
    with open(options.out, "w") as handle:
        handle.write(text)
    print(f"wrote {options.out} from {options.table}")


if __name__ == "__main__":
    main()
