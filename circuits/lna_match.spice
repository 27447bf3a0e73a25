* ----------------------------------------------------------------------------
* lna_match.spice    Input ladder with its coils, as the model's blocks name it
* ----------------------------------------------------------------------------
* The drawn capacitors and Rb1 (lna_ladder) with the coils outside the macro
* (lna_ladder_coils). The whole LNA reaches the same parts through lna_core
* and the top cell; the model's block benches name this block.

.subckt lna_match rfp rfn g1p g1n s1p s1n vb1 vss
xladder rfp rfn n1p n1n g1p g1n vb1 vss   lna_ladder
xcoils  n1p n1n g1p g1n s1p s1n vss       lna_ladder_coils
.ends lna_match
