# Bench mechanics in ngspice

- `meas` in a control section does not take `v(a,b)`: the decks form the difference with `let` first.
- `wrdata` of vectors in the const plot writes one row, so gain_law writes one row a step with `appendwrite`.
- A deck that left the outputs on capacitors only had a singular matrix, and some DC sweep points fell back to
  a transient operating point with wrong values. Every bench now loads the outputs through the test mux.
- The DC sweep's scale vector can't be named in `let`, so the decks compute vc - vcref from node voltages.
