MACRO we_aoi21_1
  CLASS CORE ;
  FOREIGN we_aoi21_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 1.840 BY 2.720 ;
  SYMMETRY X Y R90 ;
  SITE unithd ;
  PIN A1
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.213000 ;
    PORT
      LAYER li1 ;
        RECT 0.805 0.995 0.975 1.325 ;
    END
  END A1
  PIN A2
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.213000 ;
    PORT
      LAYER li1 ;
        RECT 0.155 0.995 0.325 1.325 ;
    END
  END A2
  PIN B1
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.213000 ;
    PORT
      LAYER li1 ;
        RECT 1.485 0.995 1.655 1.325 ;
    END
  END B1
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.373400 ;
    PORT
      LAYER li1 ;
        RECT 1.415 1.665 1.745 2.425 ;
        RECT 1.145 1.495 1.745 1.665 ;
        RECT 1.145 0.825 1.315 1.495 ;
        RECT 1.075 0.655 1.315 0.825 ;
        RECT 1.075 0.305 1.245 0.655 ;
    END
  END Y
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 2.480 1.840 2.960 ;
    END
  END VPWR
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 1.840 0.240 ;
    END
  END VGND
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT -0.190 1.305 2.030 2.910 ;
    END
  END VPB
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.000 1.840 1.000 ;
    END
  END VNB
  OBS
      LAYER li1 ;
        RECT 0.000 2.635 1.840 2.805 ;
        RECT 0.095 2.005 0.425 2.425 ;
        RECT 0.625 2.175 0.795 2.635 ;
        RECT 1.075 2.005 1.245 2.165 ;
        RECT 0.095 1.835 1.245 2.005 ;
        RECT 0.095 1.495 0.425 1.835 ;
        RECT 0.175 0.085 0.345 0.545 ;
        RECT 1.495 0.085 1.665 0.545 ;
        RECT 0.000 -0.085 1.840 0.085 ;
  END
END we_aoi21_1
END LIBRARY

