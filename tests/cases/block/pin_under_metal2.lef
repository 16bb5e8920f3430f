MACRO t_cell
  CLASS CORE ;
  SIZE 2.4 BY 11.34 ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.575 3.385 0.785 3.815 ;
    END
  END A
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
        RECT 0 6.4 2.4 6.84 ;
    END
  END VSS
  OBS
    LAYER Metal2 ;
      RECT 0.12 3.6 1.655 3.8 ;
  END
END t_cell
