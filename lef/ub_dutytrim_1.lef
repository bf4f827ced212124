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
        POLYGON 0.890 0.765 0.890 1.615 2.330 1.615 2.330 1.025 2.160 1.025 2.160 1.445 1.060 1.445 1.060 0.765 ;
    END
  END CKD
  PIN LOW
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        POLYGON 2.840 1.025 2.840 1.355 3.010 1.355 3.010 1.275 3.075 1.275 3.075 1.105 3.010 1.105 3.010 1.025 ;
    END
  END LOW
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER li1 ;
        POLYGON 0.000 -0.085 0.000 0.085 0.625 0.085 0.625 0.595 0.795 0.595 0.795 0.085 1.525 0.085 1.525 0.595 1.695 0.595 1.695 0.085 3.220 0.085 3.220 -0.085 ;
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
        POLYGON 0.625 2.125 0.625 2.635 0.000 2.635 0.000 2.805 3.220 2.805 3.220 2.635 1.695 2.635 1.695 2.125 1.525 2.125 1.525 2.635 0.795 2.635 0.795 2.125 ;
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
        RECT 0.145 0.265 0.365 0.595 ;
        RECT 0.145 2.125 0.365 2.455 ;
      LAYER mcon ;
        RECT 0.145 0.425 0.315 0.595 ;
        RECT 0.145 2.125 0.315 2.295 ;
      LAYER met1 ;
        RECT 0.085 0.395 0.375 2.325 ;
    END
  END Y
  OBS
      LAYER li1 ;
        RECT 1.055 0.265 1.225 0.595 ;
        RECT 2.840 0.265 3.010 0.595 ;
        RECT 1.055 2.125 1.225 2.455 ;
        POLYGON 2.355 0.265 2.355 0.595 2.500 0.595 2.500 1.785 0.580 1.785 0.580 1.025 0.410 1.025 0.410 1.955 2.500 1.955 2.500 2.125 2.355 2.125 2.355 2.455 2.670 2.455 2.670 0.265 ;
        RECT 2.840 2.125 3.010 2.455 ;
      LAYER mcon ;
        RECT 1.055 0.425 1.225 0.595 ;
        RECT 2.840 0.425 3.010 0.595 ;
        RECT 1.055 2.125 1.225 2.295 ;
        RECT 2.840 2.125 3.010 2.295 ;
      LAYER met1 ;
        RECT 0.995 0.395 3.070 0.625 ;
        RECT 0.995 2.095 3.070 2.325 ;
  END
END ub_dutytrim_1

END LIBRARY
