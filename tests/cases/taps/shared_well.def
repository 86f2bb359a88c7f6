# tap-distance case: shared_well.def
VERSION 5.8 ;
DESIGN case ;
UNITS DISTANCE MICRONS 1000 ;
DIEAREA ( 0 0 ) ( 40000 8160 ) ;
ROW ROW_0 unripple12t 0 0 N DO 80 BY 1 STEP 460 0 ;
ROW ROW_1 unripple12t 0 4080 FS DO 80 BY 1 STEP 460 0 ;
COMPONENTS 2 ;
    - tap unripple_tap_1 + PLACED ( 0 4080 ) FS ;
    - below unripple_inv_1 + PLACED ( 920 0 ) N ;
END COMPONENTS
END DESIGN
