VERSION 5.7 ;
NOWIREEXTENSIONATPIN ON ;
DIVIDERCHAR "/" ;
BUSBITCHARS "[]" ;

MACRO ndl__clamplo_1
  CLASS CORE ;
  FOREIGN ndl__clamplo_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 2.760 BY 2.720 ;
  SYMMETRY X Y R90 ;
  SITE unithd ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.209250 ;
    PORT
      LAYER li1 ;
        RECT 0.485 1.105 0.815 1.275 ;
    END
  END A
  PIN SLEEP
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.418500 ;
    PORT
      LAYER li1 ;
        RECT 0.985 1.105 1.315 1.275 ;
    END
  END SLEEP
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 2.760 0.240 ;
    END
  END VGND
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.145 -0.085 0.315 0.085 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT -0.190 1.305 2.950 2.910 ;
    END
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 2.480 2.760 2.960 ;
    END
  END VPWR
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 1.755 0.255 1.925 0.935 ;
        RECT 2.215 1.795 2.385 2.465 ;
        RECT 1.755 0.765 2.615 0.935 ;
        RECT 2.215 1.795 2.615 2.465 ;
        RECT 2.445 0.765 2.615 2.465 ;
    END
  END X
  OBS
      LAYER li1 ;
        RECT 0.375 -0.085 0.545 0.545 ;
        RECT 1.295 -0.085 1.465 0.545 ;
        RECT 2.215 -0.085 2.385 0.545 ;
        RECT 0.000 -0.085 2.760 0.085 ;
        RECT 1.295 1.835 1.465 2.805 ;
        RECT 0.000 2.635 2.760 2.805 ;
        RECT 0.375 1.445 0.545 2.465 ;
        RECT 0.835 0.255 1.005 0.935 ;
        RECT 0.145 0.765 1.005 0.935 ;
        RECT 0.145 1.445 2.155 1.615 ;
        RECT 1.985 1.105 2.155 1.615 ;
        RECT 1.905 1.105 2.235 1.275 ;
        RECT 0.145 0.765 0.315 1.615 ;
  END
END ndl__clamplo_1
END LIBRARY
