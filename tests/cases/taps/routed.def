# tap-distance and report case: two rows, a tap, two cells and two routed nets
VERSION 5.8 ;
DESIGN case ;
UNITS DISTANCE MICRONS 1000 ;
DIEAREA ( 0 0 ) ( 20000 8160 ) ;
ROW ROW_0 unripple12t 0 0 N DO 20 BY 1 STEP 460 0 ;
ROW ROW_1 unripple12t 0 4080 FS DO 20 BY 1 STEP 460 0 ;
COMPONENTS 4 ;
    - tap unripple_tap_1 + PLACED ( 0 0 ) N ;
    - inv unripple_inv_1 + SOURCE DIST + PLACED ( 920 0 ) N ;
    - nand unripple_nand2_1 + PLACED ( 920 4080 ) FS ;
    - fill unripple_fill_8 + SOURCE DIST + PLACED ( 2760 0 ) N ;
END COMPONENTS
NETS 2 ;
    - y ( inv Y ) ( nand A ) + USE SIGNAL
      + ROUTED met1 ( 1150 510 ) ( 1150 * ) ( 2990 * )
      NEW met2 ( 2990 510 ) ( * 4250 0 ) M1M2_PR
      NEW li1 ( 1150 510 ) L1M1_PR_MR ;
    - a ( PIN a ) ( inv A ) + USE SIGNAL
      + ROUTED met3 ( 0 1190 ) ( 460 * ) M2M3_PR
      NEW met1 ( 460 1190 ) RECT ( -70 -70 70 70 ) ;
END NETS
END DESIGN
