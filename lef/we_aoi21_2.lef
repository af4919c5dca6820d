MACRO we_aoi21_2
  CLASS CORE ;
  FOREIGN we_aoi21_2 ;
  ORIGIN 0.000 0.000 ;
  SIZE 3.220 BY 2.720 ;
  SYMMETRY X Y R90 ;
  SITE unithd ;
  PIN A1
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.426000 ;
    PORT
      LAYER li1 ;
        RECT 1.005 0.995 1.175 1.325 ;
    END
  END A1
  PIN A2
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.426000 ;
    PORT
      LAYER li1 ;
        RECT 0.155 1.495 1.885 1.665 ;
        RECT 0.155 0.995 0.325 1.495 ;
        RECT 1.715 0.995 1.885 1.495 ;
    END
  END A2
  PIN B1
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.426000 ;
    PORT
      LAYER li1 ;
        RECT 2.685 0.995 2.855 1.325 ;
    END
  END B1
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.496800 ;
    PORT
      LAYER li1 ;
        RECT 2.265 1.545 2.595 1.715 ;
        RECT 2.345 0.805 2.515 1.545 ;
        RECT 1.075 0.635 2.515 0.805 ;
        RECT 1.075 0.305 1.245 0.635 ;
        RECT 2.345 0.305 2.515 0.635 ;
    END
  END Y
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 2.480 3.220 2.960 ;
    END
  END VPWR
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 3.220 0.240 ;
    END
  END VGND
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT -0.190 1.305 3.410 2.910 ;
    END
  END VPB
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.000 3.220 1.000 ;
    END
  END VNB
  OBS
      LAYER li1 ;
        RECT 0.000 2.635 3.220 2.805 ;
        RECT 0.545 2.225 0.875 2.635 ;
        RECT 1.415 2.225 1.745 2.635 ;
        RECT 0.095 1.885 3.015 2.055 ;
        RECT 0.095 0.085 0.425 0.465 ;
        RECT 1.835 0.085 2.165 0.465 ;
        RECT 2.685 0.085 3.015 0.465 ;
        RECT 0.000 -0.085 3.220 0.085 ;
  END
END we_aoi21_2
END LIBRARY

