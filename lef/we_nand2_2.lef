MACRO we_nand2_2
  CLASS CORE ;
  FOREIGN we_nand2_2 ;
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
        RECT 0.430 0.905 0.600 1.325 ;
        RECT 1.700 0.905 1.870 1.325 ;
        RECT 0.430 0.735 1.870 0.905 ;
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
    ANTENNADIFFAREA 1.117800 ;
    PORT
      LAYER li1 ;
        RECT 0.175 1.665 0.345 2.135 ;
        RECT 1.065 1.665 1.235 2.135 ;
        RECT 1.955 1.665 2.125 2.135 ;
        RECT 0.085 1.495 2.215 1.665 ;
        RECT 0.085 0.585 0.255 1.495 ;
        RECT 2.045 0.585 2.215 1.495 ;
        RECT 0.085 0.255 0.345 0.585 ;
        RECT 1.955 0.255 2.215 0.585 ;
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
        RECT 0.635 1.835 0.805 2.635 ;
        RECT 1.495 1.835 1.665 2.635 ;
        RECT 0.985 0.085 1.315 0.485 ;
        RECT 0.000 -0.085 2.300 0.085 ;
  END
END we_nand2_2
END LIBRARY

