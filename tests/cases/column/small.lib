library (small) {
  cell (rise_least) {
    pin (Q) {
      timing () {
        related_pin : "CLK";
        cell_rise (table) {
          values ( "0.0911, 0.1200", \
                   "0.1300, 0.1500" );
        }
        cell_fall (table) {
          values ( "0.0950, 0.1210", "0.1310, 0.1510" );
        }
      }
    }
  }
  cell (fall_least) {
    pin (Q) {
      timing () {
        related_pin : "CLK";
        cell_rise (table) {
          values ( "0.0911, 0.1200" );
        }
        cell_fall (table) {
          values ( "0.0874, 0.1210" );
        }
      }
    }
  }
  cell (no_fall) {
    pin (Q) {
      timing () {
        related_pin : "CLK";
        cell_rise (table) {
          values ( "0.0911" );
        }
      }
    }
  }
  cell (garbled) {
    pin (Q) {
      timing () {
        related_pin : "CLK";
        cell_rise (table) {
          values ( "0.0911, fast" );
        }
        cell_fall (table) {
          values ( "0.0874" );
        }
      }
    }
  }
  cell (unclosed) {
    pin (Q) {
      timing () {
        related_pin : "CLK";
