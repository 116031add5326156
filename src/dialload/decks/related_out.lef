# dial-load: the LEF of the related-output probe cell TWO (one M1 site, pins A, Y, Z), which
# verify/related_out.py writes into its run folder for OpenROAD: OpenROAD links a design only
# against LEF masters. Not a kit file; tests/test_multiout.py runs the probe.
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
UNITS
  DATABASE MICRONS 1000 ;
END UNITS
MANUFACTURINGGRID 0.001 ;
LAYER M1
  TYPE ROUTING ;
  DIRECTION HORIZONTAL ;
  PITCH 0.036 ;
  WIDTH 0.018 ;
END M1
SITE core
  CLASS CORE ;
  SIZE 0.054 BY 0.27 ;
END core
MACRO TWO
  CLASS CORE ;
  ORIGIN 0 0 ;
  SIZE 0.216 BY 0.27 ;
  SITE core ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER M1 ;
        RECT 0.01 0.1 0.03 0.12 ;
    END
  END A
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER M1 ;
        RECT 0.1 0.1 0.12 0.12 ;
    END
  END Y
  PIN Z
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER M1 ;
        RECT 0.15 0.1 0.17 0.12 ;
    END
  END Z
END TWO
END LIBRARY
