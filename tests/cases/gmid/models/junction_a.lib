* Model file for the junction reader's tests; values are made up.
.model other_mod d level=1
+cj=1e-15
.model dincaparea_mod d tnom=27 level=1
+is=1e-25
+cj=1.0e-15
* a comment line inside the model
+cjsw=0.5e-15
+mj=0.5
+mjsw=0.25
+vj=0.8
+php=0.6
