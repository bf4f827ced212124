VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO ub_dlystage_1
  CLASS CORE ;
  FOREIGN ub_dlystage_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 7.820 BY 2.720 ;
  SYMMETRY X Y ;
  SITE unithd ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        POLYGON 3.285 0.935 3.285 1.105 3.365 1.105 3.365 1.275 3.535 1.275 3.535 1.105 4.995 1.105 4.995 0.935 ;
    END
  END A
  PIN T
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        POLYGON 4.055 1.445 4.055 1.865 4.225 1.865 4.225 1.615 4.455 1.615 4.455 1.445 ;
    END
  END T
  PIN RI
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        POLYGON 7.045 0.855 7.045 1.275 7.675 1.275 7.675 1.105 7.215 1.105 7.215 0.855 ;
    END
  END RI
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER li1 ;
        POLYGON 0.000 -0.085 0.000 0.085 1.755 0.085 1.755 0.570 1.925 0.570 1.925 0.085 4.055 0.085 4.055 0.570 4.225 0.570 4.225 0.085 6.355 0.085 6.355 0.570 6.525 0.570 6.525 0.085 7.820 0.085 7.820 -0.085 ;
      LAYER mcon ;
        RECT 4.745 -0.085 4.915 0.085 ;
        RECT 7.505 -0.085 7.675 0.085 ;
        RECT 3.825 -0.085 3.995 0.085 ;
        RECT 6.585 -0.085 6.755 0.085 ;
        RECT 5.205 -0.085 5.375 0.085 ;
        RECT 6.125 -0.085 6.295 0.085 ;
        RECT 4.285 -0.085 4.455 0.085 ;
        RECT 0.145 -0.085 0.315 0.085 ;
        RECT 7.045 -0.085 7.215 0.085 ;
        RECT 1.065 -0.085 1.235 0.085 ;
        RECT 1.525 -0.085 1.695 0.085 ;
        RECT 1.985 -0.085 2.155 0.085 ;
        RECT 2.445 -0.085 2.615 0.085 ;
        RECT 5.665 -0.085 5.835 0.085 ;
        RECT 0.605 -0.085 0.775 0.085 ;
        RECT 3.365 -0.085 3.535 0.085 ;
        RECT 2.905 -0.085 3.075 0.085 ;
      LAYER met1 ;
        RECT 0.000 -0.240 7.820 0.240 ;
    END
  END VGND
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 -0.085 7.820 0.085 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT -0.190 1.305 8.010 2.910 ;
    END
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER li1 ;
        POLYGON 1.755 2.150 1.755 2.635 0.000 2.635 0.000 2.805 7.820 2.805 7.820 2.635 7.445 2.635 7.445 2.150 7.275 2.150 7.275 2.465 6.525 2.465 6.525 2.150 6.355 2.150 6.355 2.465 5.605 2.465 5.605 2.150 5.435 2.150 5.435 2.465 4.225 2.465 4.225 2.150 4.055 2.150 4.055 2.465 3.305 2.465 3.305 2.150 3.135 2.150 3.135 2.465 1.925 2.465 1.925 2.150 ;
      LAYER mcon ;
        RECT 4.745 2.635 4.915 2.805 ;
        RECT 4.285 2.635 4.455 2.805 ;
        RECT 3.825 2.635 3.995 2.805 ;
        RECT 7.505 2.635 7.675 2.805 ;
        RECT 6.585 2.635 6.755 2.805 ;
        RECT 5.665 2.635 5.835 2.805 ;
        RECT 1.065 2.635 1.235 2.805 ;
        RECT 1.525 2.635 1.695 2.805 ;
        RECT 7.045 2.635 7.215 2.805 ;
        RECT 0.145 2.635 0.315 2.805 ;
        RECT 0.605 2.635 0.775 2.805 ;
        RECT 2.445 2.635 2.615 2.805 ;
        RECT 6.125 2.635 6.295 2.805 ;
        RECT 1.985 2.635 2.155 2.805 ;
        RECT 2.905 2.635 3.075 2.805 ;
        RECT 5.205 2.635 5.375 2.805 ;
        RECT 3.365 2.635 3.535 2.805 ;
      LAYER met1 ;
        RECT 0.000 2.480 7.820 2.960 ;
    END
  END VPWR
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        POLYGON 2.135 0.390 2.135 0.560 2.445 0.560 2.445 2.100 2.135 2.100 2.135 2.270 2.615 2.270 2.615 0.390 ;
    END
  END Y
  PIN RO
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        POLYGON 7.505 0.425 7.505 0.450 6.815 0.450 6.815 0.620 7.675 0.620 7.675 0.425 ;
        RECT 6.735 2.100 7.065 2.270 ;
      LAYER mcon ;
        RECT 6.815 0.450 6.985 0.620 ;
        RECT 6.815 2.100 6.985 2.270 ;
      LAYER met1 ;
        POLYGON 6.755 0.390 6.755 0.680 6.830 0.680 6.830 2.040 6.755 2.040 6.755 2.330 7.045 2.330 7.045 2.040 6.970 2.040 6.970 0.680 7.045 0.680 7.045 0.390 ;
    END
  END RO
  OBS
      LAYER li1 ;
        RECT 4.515 0.370 4.685 0.700 ;
        POLYGON 1.525 0.765 1.525 1.185 1.695 1.185 1.695 0.935 2.155 0.935 2.155 0.765 ;
        RECT 6.125 0.855 6.295 1.275 ;
        POLYGON 2.905 0.450 2.905 1.615 3.595 1.615 3.595 2.100 3.515 2.100 3.515 2.270 3.845 2.270 3.845 2.100 3.765 2.100 3.765 1.445 3.075 1.445 3.075 0.620 3.385 0.620 3.385 0.450 ;
        POLYGON 5.205 1.105 5.205 1.445 4.975 1.445 4.975 2.100 4.435 2.100 4.435 2.270 5.145 2.270 5.145 1.615 5.375 1.615 5.375 1.105 ;
        POLYGON 5.355 0.450 5.355 0.620 5.665 0.620 5.665 1.785 5.895 1.785 5.895 2.100 5.815 2.100 5.815 2.270 6.145 2.270 6.145 2.100 6.065 2.100 6.065 1.785 6.835 1.785 6.835 1.615 5.835 1.615 5.835 0.450 ;
        POLYGON 0.375 0.310 0.375 2.350 0.545 2.350 0.545 1.785 2.235 1.785 2.235 1.615 0.545 1.615 0.545 0.310 ;
      LAYER mcon ;
        RECT 4.515 0.450 4.685 0.620 ;
        RECT 1.985 0.765 2.155 0.935 ;
        RECT 2.905 0.765 3.075 0.935 ;
        RECT 5.205 1.105 5.375 1.275 ;
        RECT 6.125 1.105 6.295 1.275 ;
      LAYER met1 ;
        POLYGON 1.925 0.705 1.925 0.995 2.215 0.995 2.215 0.920 2.845 0.920 2.845 0.995 3.135 0.995 3.135 0.705 2.845 0.705 2.845 0.780 2.215 0.780 2.215 0.705 ;
        POLYGON 4.455 0.390 4.455 0.680 4.530 0.680 4.530 1.260 5.145 1.260 5.145 1.335 5.435 1.335 5.435 1.260 6.065 1.260 6.065 1.335 6.355 1.335 6.355 1.045 6.065 1.045 6.065 1.120 5.435 1.120 5.435 1.045 5.145 1.045 5.145 1.120 4.670 1.120 4.670 0.680 4.745 0.680 4.745 0.390 ;
  END
END ub_dlystage_1

END LIBRARY
