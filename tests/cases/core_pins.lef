VERSION 5.7 ;
MACRO rovfbb_core
  CLASS BLOCK ;
  FOREIGN rovfbb_core ;
  ORIGIN 10.000 -5.000 ;
  SIZE 200.000 BY 150.000 ;
  PIN RFIN
    PORT
      LAYER met3 ;
        RECT -10.000 20.000 -4.000 30.000 ;
      LAYER met4 ;
        RECT -10.000 5.000 -8.000 9.000 ;
    END
  END RFIN
  PIN S1
    PORT
      LAYER met4 ;
        RECT 0.000 5.000 2.000 9.000 ;
    END
  END S1
  PIN D1
    PORT
      LAYER met4 ;
        RECT 10.000 5.000 12.000 9.000 ;
    END
  END D1
  PIN S2
    PORT
      LAYER met4 ;
        RECT 20.000 5.000 22.000 9.000 ;
    END
  END S2
  PIN D2
    PORT
      LAYER met4 ;
        RECT 30.000 5.000 32.000 9.000 ;
    END
  END D2
  PIN RFOUT
    PORT
      LAYER met4 ;
        RECT 40.000 5.000 42.000 9.000 ;
    END
  END RFOUT
  PIN VDD
    PORT
      LAYER met4 ;
        RECT 50.000 5.000 52.000 9.000 ;
    END
  END VDD
  PIN VDD18
    PORT
      LAYER met4 ;
        RECT 60.000 5.000 62.000 9.000 ;
    END
  END VDD18
  PIN VSS
    PORT
      LAYER met4 ;
        RECT 70.000 5.000 72.000 9.000 ;
    END
  END VSS
  PIN IREF
    PORT
      LAYER met4 ;
        RECT 80.000 5.000 82.000 9.000 ;
    END
  END IREF
  PIN B2
    PORT
      LAYER met4 ;
        RECT 90.000 5.000 92.000 9.000 ;
    END
  END B2
  PIN B1
    PORT
      LAYER met4 ;
        RECT 100.000 5.000 102.000 9.000 ;
    END
  END B1
  PIN B0
    PORT
      LAYER met4 ;
        RECT 110.000 5.000 112.000 9.000 ;
    END
  END B0
  PIN LOOP
    PORT
      LAYER met3 ;
        RECT 20.000 152.000 21.000 155.000 ;
    END
  END LOOP
  PIN PD
    PORT
      LAYER met3 ;
        RECT 24.000 152.000 25.000 155.000 ;
    END
  END PD
  PIN VB
    PORT
      LAYER met3 ;
        RECT 140.000 152.000 141.000 155.000 ;
    END
  END VB
  OBS
      LAYER met1 ;
        RECT -10.000 5.000 190.000 155.000 ;
  END
END rovfbb_core
END LIBRARY
