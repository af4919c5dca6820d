MACRO we_oai22_1
  CLASS CORE ;
  FOREIGN we_oai22_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 2.300 BY 2.720 ;
  SYMMETRY X Y R90 ;
  SITE unithd ;
  PIN A1
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.241500 ;
    PORT
      LAYER li1 ;
        RECT 0.825 0.995 0.995 1.325 ;
    END
  END A1
  PIN A2
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.241500 ;
    PORT
      LAYER li1 ;
        RECT 0.345 0.995 0.585 1.325 ;
    END
  END A2
  PIN B1
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.241500 ;
    PORT
      LAYER li1 ;
        RECT 1.305 0.995 1.475 1.325 ;
    END
  END B1
  PIN B2
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.241500 ;
    PORT
      LAYER li1 ;
        RECT 1.785 0.995 1.955 1.325 ;
    END
  END B2
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.466900 ;
    PORT
      LAYER met1 ;
        RECT 0.070 1.435 0.300 1.725 ;
        RECT 0.070 0.835 0.210 1.435 ;
        RECT 0.070 0.605 0.855 0.835 ;
    END
  END Y
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 2.480 2.300 2.960 ;
    END
  END VPWR
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 1.445 0.240 1.735 0.835 ;
        RECT 0.000 -0.240 2.300 0.240 ;
    END
  END VGND
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT -0.190 1.305 2.490 2.910 ;
    END
  END VPB
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.000 2.300 1.000 ;
    END
  END VNB
  OBS
      LAYER li1 ;
        RECT 0.000 2.635 2.300 2.805 ;
        RECT 0.185 1.835 0.355 2.635 ;
        RECT 1.065 1.665 1.235 2.165 ;
        RECT 1.945 1.835 2.115 2.635 ;
        RECT 0.085 1.495 1.235 1.665 ;
        RECT 0.545 0.635 0.875 0.825 ;
        RECT 1.425 0.635 1.755 0.825 ;
        RECT 0.105 0.295 2.195 0.465 ;
        RECT 0.000 -0.085 2.300 0.085 ;
  END
END we_oai22_1
END LIBRARY

