MACRO we_aoi211_1
  CLASS CORE ;
  FOREIGN we_aoi211_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 2.300 BY 2.720 ;
  SYMMETRY X Y R90 ;
  SITE unithd ;
  PIN A1
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.213000 ;
    PORT
      LAYER li1 ;
        RECT 0.825 0.995 0.995 1.325 ;
    END
  END A1
  PIN A2
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.213000 ;
    PORT
      LAYER li1 ;
        RECT 0.345 0.995 0.515 1.325 ;
    END
  END A2
  PIN B1
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.213000 ;
    PORT
      LAYER li1 ;
        RECT 1.305 0.995 1.475 1.325 ;
    END
  END B1
  PIN C1
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.213000 ;
    PORT
      LAYER li1 ;
        RECT 1.785 0.995 1.955 1.325 ;
    END
  END C1
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.505200 ;
    PORT
      LAYER met1 ;
        RECT 2.000 1.935 2.230 2.225 ;
        RECT 2.090 0.610 2.230 1.935 ;
        RECT 1.885 0.380 2.230 0.610 ;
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
        RECT 0.185 1.665 0.355 2.165 ;
        RECT 0.625 1.835 0.795 2.635 ;
        RECT 1.065 1.665 1.235 2.165 ;
        RECT 0.185 1.495 1.235 1.665 ;
        RECT 1.945 1.995 2.215 2.165 ;
        RECT 1.945 1.495 2.115 1.995 ;
        RECT 1.065 0.615 2.115 0.785 ;
        RECT 0.185 0.085 0.355 0.585 ;
        RECT 1.065 0.255 1.235 0.615 ;
        RECT 1.425 0.085 1.755 0.445 ;
        RECT 1.945 0.255 2.115 0.615 ;
        RECT 0.000 -0.085 2.300 0.085 ;
  END
END we_aoi211_1
END LIBRARY

