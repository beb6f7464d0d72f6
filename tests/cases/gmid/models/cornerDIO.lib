* A corner library for the junction reader's tests (tests/gmid.rs): the layout of the kit's
* cornerDIO.lib (sections dio_CORNER that include a model file), with made-up values.
.LIB dio_tt
  .param something = 1
  .include "junction_a.lib"
.ENDL dio_tt
.LIB dio_ss
  .include "junction_a.lib"
.ENDL dio_ss
.LIB dio_ff
  .include "junction_none.lib"
.ENDL dio_ff
