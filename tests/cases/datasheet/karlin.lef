VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO karlin
  CLASS BLOCK ;
  ORIGIN 10 0 ;
  FOREIGN karlin -10 0 ;
  SIZE 400.000 BY 150.000 ;
  PIN INP
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 230.000 0.000 230.300 1.000 ;
    END
  END INP
  PIN INN
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 232.000 0.000 232.300 1.000 ;
    END
  END INN
  PIN CORP
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 389.000 60.000 390.000 60.300 ;
    END
  END CORP
  PIN CORN
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 389.000 62.000 390.000 62.300 ;
    END
  END CORN
  PIN IREF
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal5 ;
        RECT 150.000 149.000 151.000 150.000 ;
    END
  END IREF
  PIN RANGE
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT -10.000 20.000 -9.000 20.300 ;
    END
  END RANGE
  PIN SLEEP
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT -10.000 24.000 -9.000 24.300 ;
    END
  END SLEEP
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER TopMetal2 ;
        RECT -10.000 138.000 110.000 150.000 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER TopMetal2 ;
        RECT 280.000 0.000 285.000 10.000 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.000 0.000 380.000 150.000 ;
  END
END karlin
