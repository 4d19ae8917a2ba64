# Test input for tests/block.test, written for it: three placed cells,
# one pin and no routing.
VERSION 5.8 ;
DIVIDERCHAR "/" ;
BUSBITCHARS "[]" ;
DESIGN two_cells ;
UNITS DISTANCE MICRONS 1000 ;
DIEAREA ( 0 0 ) ( 4320 5040 ) ;
COMPONENTS 3 ;
    - u_tap hv_tap + PLACED ( 0 0 ) N ;
    - u_inv hv_inv_1 + PLACED ( 1440 0 ) N ;
    - u_end hv_tap + PLACED ( 2880 0 ) FN ;
END COMPONENTS
PINS 1 ;
    - a + NET a + DIRECTION INPUT + USE SIGNAL
      + PORT
        + LAYER Metal2 ( -100 -100 ) ( 100 100 )
        + PLACED ( 1920 2100 ) N ;
END PINS
NETS 1 ;
    - a ( PIN a ) ( u_inv A ) + USE SIGNAL ;
END NETS
END DESIGN
