MACRO we_nor2_2
  CLASS CORE ;
  FOREIGN we_nor2_2 ;
  ORIGIN 0.000 0.000 ;
  SIZE 2.300 BY 2.720 ;
  SYMMETRY X Y R90 ;
  SITE unithd ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.426000 ;
    PORT
      LAYER li1 ;
        RECT 0.430 1.495 1.870 1.665 ;
        RECT 0.430 0.995 0.600 1.495 ;
        RECT 1.700 0.995 1.870 1.495 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.426000 ;
    PORT
      LAYER li1 ;
        RECT 0.985 1.075 1.315 1.245 ;
    END
  END B
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.955400 ;
    PORT
      LAYER li1 ;
        RECT 0.085 2.235 0.425 2.405 ;
        RECT 1.875 2.235 2.215 2.405 ;
        RECT 0.085 1.815 0.345 2.235 ;
        RECT 1.955 1.815 2.215 2.235 ;
        RECT 0.085 0.825 0.255 1.815 ;
        RECT 2.045 0.825 2.215 1.815 ;
        RECT 0.085 0.655 2.215 0.825 ;
        RECT 0.085 0.255 0.345 0.655 ;
        RECT 1.065 0.255 1.235 0.655 ;
        RECT 1.955 0.255 2.215 0.655 ;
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
        RECT 1.065 1.835 1.235 2.635 ;
        RECT 0.555 0.085 0.885 0.485 ;
        RECT 1.415 0.085 1.745 0.485 ;
        RECT 0.000 -0.085 2.300 0.085 ;
  END
END we_nor2_2
END LIBRARY

