# routed-block case: a DEF of the name adder16, which the routed guard finds beside adder16.v
VERSION 5.8 ;
DESIGN adder16 ;
UNITS DISTANCE MICRONS 1000 ;
DIEAREA ( 0 0 ) ( 40000 8160 ) ;
COMPONENTS 1 ;
    - b0_fa_0 unripple_fa_1 + PLACED ( 0 0 ) N ;
END COMPONENTS
END DESIGN
