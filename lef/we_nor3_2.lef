MACRO we_nor3_2
  CLASS CORE ;
  FOREIGN we_nor3_2 ;
  ORIGIN 0.000 0.000 ;
  SIZE 3.680 BY 2.720 ;
  SYMMETRY X Y R90 ;
  SITE unithd ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.426000 ;
    PORT
      LAYER li1 ;
        RECT 0.515 1.835 2.825 2.005 ;
        RECT 0.515 1.325 0.685 1.835 ;
        RECT 0.425 0.995 0.685 1.325 ;
        RECT 2.655 1.325 2.825 1.835 ;
        RECT 2.655 0.995 2.995 1.325 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.426000 ;
    PORT
      LAYER li1 ;
        RECT 0.905 1.495 2.465 1.665 ;
        RECT 0.905 0.995 1.075 1.495 ;
        RECT 2.295 0.995 2.465 1.495 ;
    END
  END B
  PIN C
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.426000 ;
    PORT
      LAYER li1 ;
        RECT 1.585 0.995 1.755 1.325 ;
    END
  END C
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 1.015600 ;
    PORT
      LAYER li1 ;
        RECT 0.175 1.665 0.345 2.165 ;
        RECT 0.085 1.495 0.345 1.665 ;
        RECT 2.995 1.665 3.165 2.165 ;
        RECT 2.995 1.495 3.335 1.665 ;
        RECT 0.085 0.805 0.255 1.495 ;
        RECT 3.165 0.805 3.335 1.495 ;
        RECT 0.085 0.635 3.335 0.805 ;
        RECT 0.085 0.305 0.345 0.635 ;
        RECT 1.105 0.305 1.275 0.635 ;
        RECT 2.065 0.305 2.235 0.635 ;
        RECT 2.995 0.305 3.335 0.635 ;
    END
  END Y
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 2.480 3.680 2.960 ;
    END
  END VPWR
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 3.680 0.240 ;
    END
  END VGND
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT -0.190 1.305 3.870 2.910 ;
    END
  END VPB
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.000 3.680 1.000 ;
    END
  END VNB
  OBS
      LAYER li1 ;
        RECT 0.000 2.635 3.680 2.805 ;
        RECT 1.585 2.175 1.755 2.635 ;
        RECT 0.545 0.085 0.875 0.465 ;
        RECT 1.505 0.085 1.835 0.465 ;
        RECT 2.465 0.085 2.795 0.465 ;
        RECT 0.000 -0.085 3.680 0.085 ;
  END
END we_nor3_2
END LIBRARY

