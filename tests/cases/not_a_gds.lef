VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO case_inv
  CLASS CORE ;
  ORIGIN 0.000 0.000 ;
  SIZE 1.380 BY 4.080 ;
  SYMMETRY X Y ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.190 1.635 0.360 1.965 ;
    END
  END A
  OBS
    LAYER li1 ;
      RECT 0.000 -0.085 1.380 0.085 ;
  END
END case_inv
END LIBRARY
