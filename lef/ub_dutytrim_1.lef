VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO ub_dutytrim_1
  CLASS CORE ;
  FOREIGN ub_dutytrim_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 3.220 BY 2.720 ;
  SYMMETRY X Y ;
  SITE unithd ;
  PIN CK
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 1.445 1.105 1.775 1.275 ;
    END
  END CK
  PIN CKD
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        POLYGON 0.770 0.845 0.770 1.015 0.850 1.015 0.850 1.615 2.300 1.615 2.300 1.025 2.130 1.025 2.130 1.445 1.020 1.445 1.020 1.015 1.100 1.015 1.100 0.845 ;
    END
  END CKD
  PIN LOW
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        POLYGON 2.810 1.025 2.810 1.355 2.980 1.355 2.980 1.275 3.075 1.275 3.075 1.105 2.980 1.105 2.980 1.025 ;
    END
  END LOW
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER li1 ;
        POLYGON 0.000 -0.085 0.000 0.085 0.625 0.085 0.625 0.610 0.795 0.610 0.795 0.085 1.495 0.085 1.495 0.610 1.665 0.610 1.665 0.085 3.220 0.085 3.220 -0.085 ;
      LAYER mcon ;
        RECT 0.145 -0.085 0.315 0.085 ;
        RECT 0.605 -0.085 0.775 0.085 ;
        RECT 1.065 -0.085 1.235 0.085 ;
        RECT 1.525 -0.085 1.695 0.085 ;
        RECT 1.985 -0.085 2.155 0.085 ;
        RECT 2.445 -0.085 2.615 0.085 ;
        RECT 2.905 -0.085 3.075 0.085 ;
      LAYER met1 ;
        RECT 0.000 -0.240 3.220 0.240 ;
    END
  END VGND
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 -0.085 3.220 0.085 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT -0.190 1.305 3.410 2.910 ;
    END
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER li1 ;
        POLYGON 0.625 2.135 0.625 2.635 0.000 2.635 0.000 2.805 3.220 2.805 3.220 2.635 1.665 2.635 1.665 2.135 1.495 2.135 1.495 2.635 0.795 2.635 0.795 2.135 ;
      LAYER mcon ;
        RECT 0.145 2.635 0.315 2.805 ;
        RECT 1.065 2.635 1.235 2.805 ;
        RECT 1.525 2.635 1.695 2.805 ;
        RECT 1.985 2.635 2.155 2.805 ;
        RECT 0.605 2.635 0.775 2.805 ;
        RECT 2.445 2.635 2.615 2.805 ;
        RECT 2.905 2.635 3.075 2.805 ;
      LAYER met1 ;
        RECT 0.000 2.480 3.220 2.960 ;
    END
  END VPWR
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.145 0.280 0.365 0.610 ;
        RECT 0.145 2.135 0.365 2.465 ;
      LAYER mcon ;
        RECT 0.145 0.425 0.315 0.595 ;
        RECT 0.145 2.140 0.315 2.310 ;
      LAYER met1 ;
        RECT 0.085 0.395 0.375 2.340 ;
    END
  END Y
  OBS
      LAYER li1 ;
        RECT 1.065 0.280 1.235 0.610 ;
        RECT 2.810 0.280 2.980 0.610 ;
        RECT 1.065 2.135 1.235 2.465 ;
        POLYGON 2.380 0.280 2.380 0.610 2.470 0.610 2.470 1.795 0.540 1.795 0.540 1.025 0.370 1.025 0.370 1.965 2.470 1.965 2.470 2.135 2.380 2.135 2.380 2.465 2.640 2.465 2.640 0.280 ;
        RECT 2.810 2.135 2.980 2.465 ;
      LAYER mcon ;
        RECT 1.065 0.410 1.235 0.580 ;
        RECT 2.810 0.410 2.980 0.580 ;
        RECT 1.065 2.140 1.235 2.310 ;
        RECT 2.810 2.140 2.980 2.310 ;
      LAYER met1 ;
        RECT 1.005 0.380 3.040 0.610 ;
        RECT 1.005 2.110 3.040 2.340 ;
  END
END ub_dutytrim_1

END LIBRARY
