# Model bench: cost of the operating points

The model bench compares the model with the transistors across the band, at the ends of the gate bias tolerance and for both of fencephase2's stages. A first cut ran an `op` and three `sp` analyses at every code for the single stage, and the same for the two stages in one deck. It took 4 min 41 s at typical on a loaded machine, against 2 min 16 s for the bench before (`signoff sim signoff/fencephase.toml model --corner typical`).

Nearly all of that time goes into operating points. Every `sp` analysis finds its own from the start, and about half of them need gmin stepping, while the frequency points of one analysis cost almost nothing (15 points take as long as one). An operating point of the whole single stage took 0.6 s on Sparse, 0.2 to 0.3 s on KLU, and one of the two stages in one deck 0.7 s on KLU. Going straight to gmin stepping (`noopiter`) saved under 5 %. The S-parameters on KLU agree with Sparse within 5e-6, and the control voltages within 2 uV (8 codes at typical).

The circuit decks now run on KLU, and take the control voltages from an `op` at codes 0, 32 and 63 only, because each `sp` finds its own operating point anyway. The control and load decks run on KLU too. The bench then took 3 min 46 s at typical on the same loaded machine, of which the two-stage deck (192 operating points of both stages) is about 2 min 15 s.
