# Two macros with the statements the reader passes over
VERSION 5.7 ;
NOWIREEXTENSIONATPIN ON ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
UNITS
  DATABASE MICRONS 1000 ;
END UNITS

SITE tilqa12t
  CLASS CORE ;
  SYMMETRY Y ;
  SIZE 0.460 BY 4.080 ;
END tilqa12t

MACRO inv_1
  CLASS CORE ;
  FOREIGN inv_1 ;
  ORIGIN 0 0 ;
  SIZE 1.380
    BY 4.080 ;
  SYMMETRY X Y ;
  SITE tilqa12t ;
  PROPERTY source "script # one" ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.247500 ;
    PORT
      LAYER li1 ;
        RECT 0.145 0.340 0.405 3.740 ;
    END
  END A
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    SHAPE ABUTMENT ;
    PORT
      LAYER li1 ;
        RECT 1.005 0.320
             1.240 3.430 ;
      LAYER met1 ;
        RECT 1.000 1.000 1.300 1.300 ; # extra strap
    END
  END Y
  OBS
    LAYER li1 ;
      RECT 0.500 0.500 0.800 0.800 ;
  END
END inv_1

MACRO tie_1
  CLASS CORE TIEHIGH ;
  SIZE 0.460 BY 4.080 ;
  PIN HI
    DIRECTION OUTPUT ;
    PORT
      LAYER li1 ;
        RECT 0.145 1.000 0.315 3.000 ;
    END
  END HI
END tie_1

END LIBRARY
