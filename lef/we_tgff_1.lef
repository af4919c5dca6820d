MACRO we_tgff_1
  CLASS CORE ;
  FOREIGN we_tgff_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 7.360 BY 2.720 ;
  SYMMETRY X Y R90 ;
  SITE unithd ;
  PIN D
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.117000 ;
    PORT
      LAYER li1 ;
        RECT 0.805 1.245 0.975 1.575 ;
    END
  END D
  PIN CLK
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.159000 ;
    PORT
      LAYER li1 ;
        RECT 6.070 0.845 6.400 1.015 ;
    END
  END CLK
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.429000 ;
    PORT
      LAYER met1 ;
        RECT 6.930 0.380 7.160 1.880 ;
    END
  END Q
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 2.480 7.360 2.960 ;
    END
  END VPWR
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 7.360 0.240 ;
    END
  END VGND
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT -0.190 1.305 7.550 2.910 ;
    END
  END VPB
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.000 7.360 1.000 ;
    END
  END VNB
  OBS
      LAYER li1 ;
        RECT 0.000 2.635 7.360 2.805 ;
        RECT 0.175 2.000 0.345 2.330 ;
        RECT 0.595 2.110 0.765 2.635 ;
        RECT 0.305 0.785 0.725 0.955 ;
        RECT 0.175 0.260 0.345 0.610 ;
        RECT 0.595 0.085 0.765 0.590 ;
        RECT 1.145 0.260 1.315 2.440 ;
        RECT 1.825 1.915 1.995 2.440 ;
        RECT 2.795 2.110 2.965 2.635 ;
        RECT 1.825 1.745 3.175 1.915 ;
        RECT 1.485 1.245 1.655 1.575 ;
        RECT 1.485 0.705 1.655 1.035 ;
        RECT 1.825 0.260 1.995 1.745 ;
        RECT 2.165 1.245 2.335 1.575 ;
        RECT 3.005 1.245 3.175 1.745 ;
        RECT 2.165 0.705 2.335 1.035 ;
        RECT 3.345 0.955 3.515 2.440 ;
        RECT 4.025 1.915 4.195 2.440 ;
        RECT 4.995 2.110 5.165 2.635 ;
        RECT 4.025 1.745 5.375 1.915 ;
        RECT 3.685 1.245 3.855 1.575 ;
        RECT 2.565 0.785 3.515 0.955 ;
        RECT 2.795 0.085 2.965 0.590 ;
        RECT 3.345 0.260 3.515 0.785 ;
        RECT 3.685 0.705 3.855 1.035 ;
        RECT 4.025 0.260 4.195 1.745 ;
        RECT 4.365 1.245 4.535 1.575 ;
        RECT 5.205 1.245 5.375 1.745 ;
        RECT 5.545 1.355 5.715 2.330 ;
        RECT 6.065 2.000 6.235 2.330 ;
        RECT 6.485 2.000 6.655 2.635 ;
        RECT 6.960 1.570 7.130 2.400 ;
        RECT 5.545 1.185 7.000 1.355 ;
        RECT 4.365 0.705 4.535 1.035 ;
        RECT 5.545 0.955 5.715 1.185 ;
        RECT 6.670 1.080 7.000 1.185 ;
        RECT 4.765 0.785 5.715 0.955 ;
        RECT 4.995 0.085 5.165 0.590 ;
        RECT 5.545 0.260 5.715 0.785 ;
        RECT 6.065 0.260 6.235 0.610 ;
        RECT 6.485 0.085 6.655 0.590 ;
        RECT 6.960 0.260 7.130 0.610 ;
        RECT 0.000 -0.085 7.360 0.085 ;
      LAYER met1 ;
        RECT 0.145 2.225 0.375 2.310 ;
        RECT 0.145 1.995 4.565 2.225 ;
        RECT 0.145 0.380 0.375 1.995 ;
        RECT 1.455 1.265 1.685 1.995 ;
        RECT 1.825 1.015 1.965 1.995 ;
        RECT 2.135 1.265 2.645 1.555 ;
        RECT 0.525 0.520 0.755 1.015 ;
        RECT 1.455 0.520 1.685 1.015 ;
        RECT 1.825 0.725 2.365 1.015 ;
        RECT 2.505 0.520 2.645 1.265 ;
        RECT 3.375 1.015 3.515 1.995 ;
        RECT 3.655 1.265 4.165 1.555 ;
        RECT 4.335 1.265 4.565 1.995 ;
        RECT 3.375 0.725 3.885 1.015 ;
        RECT 4.025 0.520 4.165 1.265 ;
        RECT 4.335 0.520 4.565 1.015 ;
        RECT 6.035 0.520 6.265 2.310 ;
        RECT 0.525 0.380 6.265 0.520 ;
  END
END we_tgff_1
END LIBRARY

