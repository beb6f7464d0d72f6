* Model file for the junction reader's tests: no dincaparea_mod here.
.model other_mod d level=1
+cj=1e-15
