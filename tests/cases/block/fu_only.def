VERSION 5.8 ;
DIVIDERCHAR "/" ;
BUSBITCHARS "[]" ;
DESIGN every ;
UNITS DISTANCE MICRONS 1000 ;
DIEAREA ( 0 0 ) ( 20000 20000 ) ;
COMPONENTS 6 ;
    - hold_a fu_th22_1 + PLACED ( 2300 2720 ) N ;
    - hold_b fu_th22_1 + PLACED ( 2300 5440 ) FS ;
    - hold_c fu_th22_1 + PLACED ( 7360 2720 ) N ;
    - ack_first fu_inv_1 + PLACED ( 11960 2720 ) N ;
    - TAP_ROW_0_0 fu_tap + FIXED ( 2300 8160 ) N ;
    - FILLER_0_1 fu_fill + SOURCE DIST + PLACED ( 2760 8160 ) N ;
END COMPONENTS
END DESIGN
