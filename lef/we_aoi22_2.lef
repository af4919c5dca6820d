MACRO we_aoi22_2
  CLASS CORE ;
  FOREIGN we_aoi22_2 ;
  ORIGIN 0.000 0.000 ;
  SIZE 4.140 BY 2.720 ;
  SYMMETRY X Y R90 ;
  SITE unithd ;
  PIN A1
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.426000 ;
    PORT
      LAYER met1 ;
        RECT 0.355 2.100 1.855 2.340 ;
        RECT 0.355 1.305 0.495 2.100 ;
        RECT 1.715 1.305 1.855 2.100 ;
        RECT 0.355 1.015 0.585 1.305 ;
        RECT 1.715 1.015 1.945 1.305 ;
    END
  END A1
  PIN A2
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.426000 ;
    PORT
      LAYER li1 ;
        RECT 1.105 0.995 1.275 1.325 ;
    END
  END A2
  PIN B1
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.426000 ;
    PORT
      LAYER met1 ;
        RECT 2.195 2.100 3.615 2.340 ;
        RECT 2.195 1.305 2.335 2.100 ;
        RECT 3.475 1.305 3.615 2.100 ;
        RECT 2.195 1.015 2.425 1.305 ;
        RECT 3.475 1.015 3.705 1.305 ;
    END
  END B1
  PIN B2
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.426000 ;
    PORT
      LAYER li1 ;
        RECT 2.865 0.995 3.035 1.325 ;
    END
  END B2
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.928600 ;
    PORT
      LAYER met1 ;
        RECT 3.840 1.935 4.070 2.225 ;
        RECT 3.930 0.610 4.070 1.935 ;
        RECT 3.685 0.380 4.070 0.610 ;
    END
  END Y
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 2.480 4.140 2.960 ;
    END
  END VPWR
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 4.140 0.240 ;
    END
  END VGND
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT -0.190 1.305 4.330 2.910 ;
    END
  END VPB
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.000 4.140 1.000 ;
    END
  END VNB
  OBS
      LAYER li1 ;
        RECT 0.000 2.635 4.140 2.805 ;
        RECT 0.225 1.665 0.395 2.165 ;
        RECT 0.665 1.835 0.835 2.635 ;
        RECT 1.105 1.665 1.275 2.165 ;
        RECT 1.545 1.835 1.715 2.635 ;
        RECT 2.345 2.165 2.675 2.425 ;
        RECT 3.225 2.165 3.555 2.425 ;
        RECT 1.985 1.665 2.155 2.165 ;
        RECT 2.345 1.995 4.055 2.165 ;
        RECT 2.345 1.915 2.675 1.995 ;
        RECT 3.225 1.915 3.555 1.995 ;
        RECT 2.865 1.665 3.035 1.825 ;
        RECT 3.745 1.665 3.915 1.825 ;
        RECT 0.225 1.495 3.915 1.665 ;
        RECT 0.385 0.995 0.555 1.325 ;
        RECT 1.745 0.995 1.915 1.325 ;
        RECT 2.225 0.995 2.395 1.325 ;
        RECT 3.505 0.995 3.675 1.325 ;
        RECT 0.225 0.615 3.915 0.785 ;
        RECT 0.225 0.255 0.395 0.615 ;
        RECT 1.025 0.085 1.355 0.445 ;
        RECT 1.985 0.255 2.155 0.615 ;
        RECT 2.785 0.085 3.115 0.445 ;
        RECT 3.745 0.255 3.915 0.615 ;
        RECT 0.000 -0.085 4.140 0.085 ;
  END
END we_aoi22_2
END LIBRARY

