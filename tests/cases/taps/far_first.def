# tap-distance case: far_first.def
VERSION 5.8 ;
DESIGN case ;
UNITS DISTANCE MICRONS 1000 ;
DIEAREA ( 0 0 ) ( 40000 8160 ) ;
ROW ROW_0 unripple12t 0 0 N DO 80 BY 1 STEP 460 0 ;
COMPONENTS 3 ;
    - far unripple_inv_1 + PLACED ( 14000 0 ) N ;
    - tap unripple_tap_1 + PLACED ( 0 0 ) N ;
    - near unripple_nand2_1 + PLACED ( 4600 0 ) N ;
END COMPONENTS
END DESIGN
