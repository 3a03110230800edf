/* Pin directions of four kit cells, typed in from the kit's typical standard-cell Liberty (other attributes left out). */
library (cells) {
  cell (sg13g2_inv_1) {
    pg_pin (VDD) { pg_type : primary_power; }
    pin (A) { direction : input; }
    pin (Y) { direction : output; function : "!A"; }
  }
  cell (sg13g2_dfrbpq_1) {
    pin (CLK) { direction : input; clock : true; }
    pin (D) { direction : input; }
    pin (Q) { direction : output; }
    pin (RESET_B) { direction : input; }
  }
  cell (sg13g2_buf_1) {
    pin (A) {
      direction : input;
    }
    pin (X) {
      direction : output;
    }
  }
  cell (sg13g2_fill_1) {
    is_filler_cell : true;
  }
}
