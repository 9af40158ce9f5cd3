VERSION 5.7 ;
MACRO auburn_demod
  CLASS BLOCK ;
  FOREIGN auburn_demod ;
  ORIGIN 10.000 5.000 ;
  SIZE 400.000 BY 200.000 ;
  PIN rf_in
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal5 ;
        RECT -10.000 95.000 -8.000 97.000 ;
    END
  END rf_in
  PIN dout
    DIRECTION OUTPUT ;
    PORT
      LAYER Metal3 ;
        RECT 388.000 45.000 390.000 46.000 ;
      LAYER Metal4 ;
        RECT 0.000 0.000 1.000 1.000 ;
    END
  END dout
  PIN ibias
    DIRECTION INPUT ;
    PORT
      LAYER Metal3 ;
        RECT 150.000 -5.000 151.000 -3.000 ;
    END
  END ibias
  OBS
      LAYER Metal1 ;
        RECT -10.000 -5.000 390.000 195.000 ;
  END
END auburn_demod
END LIBRARY
