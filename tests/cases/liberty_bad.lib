/* A Liberty file with a syntax error on line 5, column 27: a ':' too many. */
library (bad) {
  cell (inv) {
    area : 3.75 ;
    pin (A) { direction : : input ; }
  }
}
