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
        POLYGON 2.905 1.445 2.905 1.615 3.135 1.615 3.135 1.865 3.305 1.865 3.305 1.445 ;
        RECT 5.205 1.535 5.375 1.865 ;
      LAYER met1 ;
        POLYGON 3.075 1.555 3.075 1.845 3.365 1.845 3.365 1.770 5.145 1.770 5.145 1.845 5.435 1.845 5.435 1.555 5.145 1.555 5.145 1.630 3.365 1.630 3.365 1.555 ;
    END
  END A
  PIN T
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 4.285 0.855 4.455 1.275 ;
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
      LAYER met1 ;
        RECT 0.000 2.480 7.820 2.960 ;
    END
  END VPWR
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        POLYGON 2.215 0.310 2.215 0.640 2.385 0.640 2.385 0.595 2.615 0.595 2.615 0.425 2.385 0.425 2.385 0.310 ;
        RECT 2.135 2.100 2.465 2.270 ;
      LAYER met1 ;
        POLYGON 2.155 0.390 2.155 0.680 2.230 0.680 2.230 2.040 2.155 2.040 2.155 2.330 2.445 2.330 2.445 2.040 2.370 2.040 2.370 0.680 2.445 0.680 2.445 0.390 ;
    END
  END Y
  PIN RO
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        POLYGON 7.045 0.425 7.045 0.450 6.815 0.450 6.815 0.620 7.525 0.620 7.525 0.450 7.215 0.450 7.215 0.425 ;
        RECT 6.735 2.100 7.065 2.270 ;
      LAYER met1 ;
        POLYGON 6.755 0.390 6.755 0.680 6.830 0.680 6.830 2.040 6.755 2.040 6.755 2.330 7.045 2.330 7.045 2.040 6.970 2.040 6.970 0.680 7.045 0.680 7.045 0.390 ;
    END
  END RO
  OBS
      LAYER li1 ;
        RECT 5.355 0.450 6.065 0.620 ;
        POLYGON 3.055 0.450 3.055 0.620 3.595 0.620 3.595 0.935 1.445 0.935 1.445 1.105 3.595 1.105 3.595 2.100 3.515 2.100 3.515 2.270 3.845 2.270 3.845 2.100 3.765 2.100 3.765 0.450 ;
        POLYGON 4.435 0.450 4.435 0.620 4.745 0.620 4.745 2.100 4.435 2.100 4.435 2.270 4.915 2.270 4.915 1.105 6.375 1.105 6.375 0.935 4.915 0.935 4.915 0.450 ;
        POLYGON 5.895 1.445 5.895 2.100 5.815 2.100 5.815 2.270 6.145 2.270 6.145 2.100 6.065 2.100 6.065 1.785 6.835 1.785 6.835 1.615 6.065 1.615 6.065 1.445 ;
        POLYGON 0.375 0.310 0.375 2.350 0.545 2.350 0.545 1.785 2.235 1.785 2.235 1.615 0.545 1.615 0.545 0.310 ;
      LAYER met1 ;
        POLYGON 5.835 0.390 5.835 0.680 5.910 0.680 5.910 1.385 5.835 1.385 5.835 1.675 6.125 1.675 6.125 1.385 6.050 1.385 6.050 0.680 6.125 0.680 6.125 0.390 ;
  END
END ub_dlystage_1

END LIBRARY
