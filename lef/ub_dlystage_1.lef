VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO ub_dlystage_1
  CLASS CORE ;
  FOREIGN ub_dlystage_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 5.520 BY 2.720 ;
  SYMMETRY X Y ;
  SITE unithd ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        POLYGON 2.675 0.685 2.675 1.955 3.075 1.955 3.075 1.785 2.845 1.785 2.845 0.685 ;
    END
  END A
  PIN T
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 1.065 0.855 1.235 1.275 ;
    END
  END T
  PIN RI
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        POLYGON 4.745 0.855 4.745 1.275 5.375 1.275 5.375 1.105 4.915 1.105 4.915 0.855 ;
    END
  END RI
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER li1 ;
        POLYGON 0.000 -0.085 0.000 0.085 0.835 0.085 0.835 0.570 1.005 0.570 1.005 0.085 4.055 0.085 4.055 0.570 4.225 0.570 4.225 0.085 5.520 0.085 5.520 -0.085 ;
      LAYER mcon ;
        RECT 1.065 -0.085 1.235 0.085 ;
        RECT 1.525 -0.085 1.695 0.085 ;
        RECT 1.985 -0.085 2.155 0.085 ;
        RECT 2.905 -0.085 3.075 0.085 ;
        RECT 0.605 -0.085 0.775 0.085 ;
        RECT 3.365 -0.085 3.535 0.085 ;
        RECT 3.825 -0.085 3.995 0.085 ;
        RECT 0.145 -0.085 0.315 0.085 ;
        RECT 4.285 -0.085 4.455 0.085 ;
        RECT 2.445 -0.085 2.615 0.085 ;
        RECT 4.745 -0.085 4.915 0.085 ;
        RECT 5.205 -0.085 5.375 0.085 ;
      LAYER met1 ;
        RECT 0.000 -0.240 5.520 0.240 ;
    END
  END VGND
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 -0.085 5.520 0.085 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT -0.190 1.305 5.710 2.910 ;
    END
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER li1 ;
        POLYGON 3.135 2.150 3.135 2.230 0.755 2.230 0.755 2.400 3.135 2.400 3.135 2.635 0.000 2.635 0.000 2.805 5.520 2.805 5.520 2.635 5.145 2.635 5.145 2.150 4.975 2.150 4.975 2.465 4.225 2.465 4.225 2.150 4.055 2.150 4.055 2.465 3.305 2.465 3.305 2.150 ;
      LAYER mcon ;
        RECT 0.145 2.635 0.315 2.805 ;
        RECT 1.065 2.635 1.235 2.805 ;
        RECT 1.525 2.635 1.695 2.805 ;
        RECT 0.605 2.635 0.775 2.805 ;
        RECT 2.445 2.635 2.615 2.805 ;
        RECT 2.905 2.635 3.075 2.805 ;
        RECT 3.365 2.635 3.535 2.805 ;
        RECT 1.985 2.635 2.155 2.805 ;
        RECT 3.825 2.635 3.995 2.805 ;
        RECT 4.285 2.635 4.455 2.805 ;
        RECT 4.745 2.635 4.915 2.805 ;
        RECT 5.205 2.635 5.375 2.805 ;
      LAYER met1 ;
        RECT 0.000 2.480 5.520 2.960 ;
    END
  END VPWR
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        POLYGON 2.215 0.370 2.215 1.550 1.695 1.550 1.695 1.445 1.525 1.445 1.525 1.550 1.215 1.550 1.215 1.720 2.385 1.720 2.385 0.370 ;
    END
  END Y
  PIN RO
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        POLYGON 5.205 0.425 5.205 0.450 4.515 0.450 4.515 0.620 5.375 0.620 5.375 0.425 ;
        RECT 4.435 2.100 4.765 2.270 ;
      LAYER mcon ;
        RECT 4.515 0.450 4.685 0.620 ;
        RECT 4.515 2.100 4.685 2.270 ;
      LAYER met1 ;
        POLYGON 4.455 0.390 4.455 0.680 4.530 0.680 4.530 2.040 4.455 2.040 4.455 2.330 4.745 2.330 4.745 2.040 4.670 2.040 4.670 0.680 4.745 0.680 4.745 0.390 ;
    END
  END RO
  OBS
      LAYER li1 ;
        RECT 3.825 0.765 3.995 1.185 ;
        POLYGON 0.375 0.370 0.375 1.800 0.545 1.800 0.545 0.935 0.775 0.935 0.775 0.765 0.545 0.765 0.545 0.370 ;
        POLYGON 3.135 0.370 3.135 1.615 3.595 1.615 3.595 2.100 3.515 2.100 3.515 2.270 3.845 2.270 3.845 2.100 3.765 2.100 3.765 1.785 4.535 1.785 4.535 1.615 3.765 1.615 3.765 1.445 3.305 1.445 3.305 0.370 ;
      LAYER mcon ;
        RECT 0.605 0.765 0.775 0.935 ;
        RECT 3.825 0.765 3.995 0.935 ;
      LAYER met1 ;
        POLYGON 0.545 0.705 0.545 0.995 0.835 0.995 0.835 0.920 3.765 0.920 3.765 0.995 4.055 0.995 4.055 0.705 3.765 0.705 3.765 0.780 0.835 0.780 0.835 0.705 ;
  END
END ub_dlystage_1

END LIBRARY
