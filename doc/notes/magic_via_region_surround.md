# Via regions flush with their metal

The first Magic DRC of fp_varactor reported 55 errors of V1.c, M2.c1, V2.c1, V3.c1, M4.c1 and V4.c1. A Magic via region is the cut array with a 0.005 um border, and each metal must extend 0.045 um beyond it on one pair of sides. The VSS stack had its metals painted on exactly the via regions, and the Via1 arrays of the source and drain strips were as wide as their Metal1.

The script now paints every cut region of a stack 0.05 um inside its metals (the `stack` procedure) and each strip's Via1 array 0.005 um inside its Metal1, with the Metal1 extending 0.11 um at the ends.
