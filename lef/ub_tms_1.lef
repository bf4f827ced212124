VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO ub_tms_1
  CLASS CORE ;
  FOREIGN ub_tms_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 22.080 BY 5.440 ;
  SYMMETRY X Y ;
  SITE ubslack_double ;
  PIN CK
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        POLYGON 5.665 0.765 5.665 1.080 5.545 1.080 5.545 1.250 5.875 1.250 5.875 1.080 5.835 1.080 5.835 0.765 ;
    END
  END CK
  PIN D
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        POLYGON 3.240 0.765 3.240 1.330 3.410 1.330 3.410 0.935 3.535 0.935 3.535 0.765 ;
    END
  END D
  PIN RN
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        POLYGON 16.245 0.765 16.245 0.935 16.255 0.935 16.255 1.095 16.425 1.095 16.425 0.935 17.190 0.935 17.190 1.275 17.360 1.275 17.360 0.765 ;
        RECT 20.845 0.995 21.015 1.325 ;
      LAYER mcon ;
        RECT 17.190 1.105 17.360 1.275 ;
        RECT 20.845 1.105 21.015 1.275 ;
      LAYER met1 ;
        POLYGON 17.130 1.075 17.130 1.305 17.420 1.305 17.420 1.260 20.785 1.260 20.785 1.305 21.075 1.305 21.075 1.075 20.785 1.075 20.785 1.120 17.420 1.120 17.420 1.075 ;
    END
  END RN
  PIN RN_ERR
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 7.505 3.145 7.675 3.860 ;
    END
  END RN_ERR
  PIN M
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 6.745 3.530 6.915 3.995 ;
        RECT 10.605 3.530 10.775 3.995 ;
        POLYGON 15.655 3.825 15.655 4.270 15.825 4.270 15.825 3.995 16.415 3.995 16.415 3.825 ;
        RECT 16.605 3.825 16.775 4.440 ;
      LAYER mcon ;
        RECT 15.655 3.825 15.825 3.995 ;
        RECT 16.605 3.825 16.775 3.995 ;
        RECT 6.745 3.825 6.915 3.995 ;
        RECT 10.605 3.825 10.775 3.995 ;
      LAYER met1 ;
        POLYGON 6.685 3.795 6.685 4.025 6.975 4.025 6.975 3.980 10.545 3.980 10.545 4.025 10.835 4.025 10.835 3.980 15.595 3.980 15.595 4.025 15.885 4.025 15.885 3.980 16.545 3.980 16.545 4.025 16.835 4.025 16.835 3.795 16.545 3.795 16.545 3.840 15.885 3.840 15.885 3.795 15.595 3.795 15.595 3.840 10.835 3.840 10.835 3.795 10.545 3.795 10.545 3.840 6.975 3.840 6.975 3.795 ;
    END
  END M
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER li1 ;
        POLYGON 0.000 -0.085 0.000 0.085 0.750 0.085 0.750 0.595 0.920 0.595 0.920 0.085 3.455 0.085 3.455 0.595 3.625 0.595 3.625 0.085 5.840 0.085 5.840 0.595 6.010 0.595 6.010 0.085 9.315 0.085 9.315 0.595 9.485 0.595 9.485 0.085 10.605 0.085 10.605 0.595 10.775 0.595 10.775 0.085 15.990 0.085 15.990 0.595 16.160 0.595 16.160 0.085 21.060 0.085 21.060 0.595 21.230 0.595 21.230 0.085 22.080 0.085 22.080 -0.085 ;
      LAYER mcon ;
        RECT 14.865 -0.085 15.035 0.085 ;
        RECT 14.405 -0.085 14.575 0.085 ;
        RECT 1.985 -0.085 2.155 0.085 ;
        RECT 0.605 -0.085 0.775 0.085 ;
        RECT 10.725 -0.085 10.895 0.085 ;
        RECT 8.885 -0.085 9.055 0.085 ;
        RECT 2.905 -0.085 3.075 0.085 ;
        RECT 3.825 -0.085 3.995 0.085 ;
        RECT 4.285 -0.085 4.455 0.085 ;
        RECT 20.385 -0.085 20.555 0.085 ;
        RECT 21.765 -0.085 21.935 0.085 ;
        RECT 13.025 -0.085 13.195 0.085 ;
        RECT 11.185 -0.085 11.355 0.085 ;
        RECT 19.465 -0.085 19.635 0.085 ;
        RECT 12.105 -0.085 12.275 0.085 ;
        RECT 11.645 -0.085 11.815 0.085 ;
        RECT 20.845 -0.085 21.015 0.085 ;
        RECT 15.325 -0.085 15.495 0.085 ;
        RECT 6.585 -0.085 6.755 0.085 ;
        RECT 13.485 -0.085 13.655 0.085 ;
        RECT 13.945 -0.085 14.115 0.085 ;
        RECT 19.005 -0.085 19.175 0.085 ;
        RECT 9.345 -0.085 9.515 0.085 ;
        RECT 18.545 -0.085 18.715 0.085 ;
        RECT 16.705 -0.085 16.875 0.085 ;
        RECT 2.445 -0.085 2.615 0.085 ;
        RECT 10.265 -0.085 10.435 0.085 ;
        RECT 7.965 -0.085 8.135 0.085 ;
        RECT 18.085 -0.085 18.255 0.085 ;
        RECT 17.625 -0.085 17.795 0.085 ;
        RECT 17.165 -0.085 17.335 0.085 ;
        RECT 16.245 -0.085 16.415 0.085 ;
        RECT 0.145 -0.085 0.315 0.085 ;
        RECT 8.425 -0.085 8.595 0.085 ;
        RECT 9.805 -0.085 9.975 0.085 ;
        RECT 5.665 -0.085 5.835 0.085 ;
        RECT 1.525 -0.085 1.695 0.085 ;
        RECT 1.065 -0.085 1.235 0.085 ;
        RECT 12.565 -0.085 12.735 0.085 ;
        RECT 7.505 -0.085 7.675 0.085 ;
        RECT 3.365 -0.085 3.535 0.085 ;
        RECT 7.045 -0.085 7.215 0.085 ;
        RECT 6.125 -0.085 6.295 0.085 ;
        RECT 15.785 -0.085 15.955 0.085 ;
        RECT 21.305 -0.085 21.475 0.085 ;
        RECT 19.925 -0.085 20.095 0.085 ;
        RECT 5.205 -0.085 5.375 0.085 ;
        RECT 4.745 -0.085 4.915 0.085 ;
      LAYER met1 ;
        RECT 0.000 -0.240 22.080 0.240 ;
    END
    PORT
      LAYER li1 ;
        POLYGON 1.875 4.845 1.875 5.355 0.000 5.355 0.000 5.525 22.080 5.525 22.080 5.355 18.405 5.355 18.405 4.845 18.235 4.845 18.235 5.355 15.080 5.355 15.080 4.845 14.910 4.845 14.910 5.355 13.075 5.355 13.075 4.845 12.905 4.845 12.905 5.355 7.130 5.355 7.130 4.845 6.960 4.845 6.960 5.355 4.725 5.355 4.725 4.845 4.555 4.845 4.555 5.355 2.045 5.355 2.045 4.845 ;
      LAYER mcon ;
        RECT 0.605 5.355 0.775 5.525 ;
        RECT 0.145 5.355 0.315 5.525 ;
        RECT 20.845 5.355 21.015 5.525 ;
        RECT 20.385 5.355 20.555 5.525 ;
        RECT 19.465 5.355 19.635 5.525 ;
        RECT 21.765 5.355 21.935 5.525 ;
        RECT 19.005 5.355 19.175 5.525 ;
        RECT 18.545 5.355 18.715 5.525 ;
        RECT 18.085 5.355 18.255 5.525 ;
        RECT 21.305 5.355 21.475 5.525 ;
        RECT 17.165 5.355 17.335 5.525 ;
        RECT 16.245 5.355 16.415 5.525 ;
        RECT 15.785 5.355 15.955 5.525 ;
        RECT 11.185 5.355 11.355 5.525 ;
        RECT 12.105 5.355 12.275 5.525 ;
        RECT 6.125 5.355 6.295 5.525 ;
        RECT 19.925 5.355 20.095 5.525 ;
        RECT 1.525 5.355 1.695 5.525 ;
        RECT 16.705 5.355 16.875 5.525 ;
        RECT 3.365 5.355 3.535 5.525 ;
        RECT 2.445 5.355 2.615 5.525 ;
        RECT 3.825 5.355 3.995 5.525 ;
        RECT 1.985 5.355 2.155 5.525 ;
        RECT 8.425 5.355 8.595 5.525 ;
        RECT 7.965 5.355 8.135 5.525 ;
        RECT 10.265 5.355 10.435 5.525 ;
        RECT 17.625 5.355 17.795 5.525 ;
        RECT 12.565 5.355 12.735 5.525 ;
        RECT 15.325 5.355 15.495 5.525 ;
        RECT 8.885 5.355 9.055 5.525 ;
        RECT 13.025 5.355 13.195 5.525 ;
        RECT 9.805 5.355 9.975 5.525 ;
        RECT 5.665 5.355 5.835 5.525 ;
        RECT 7.045 5.355 7.215 5.525 ;
        RECT 2.905 5.355 3.075 5.525 ;
        RECT 11.645 5.355 11.815 5.525 ;
        RECT 7.505 5.355 7.675 5.525 ;
        RECT 10.725 5.355 10.895 5.525 ;
        RECT 6.585 5.355 6.755 5.525 ;
        RECT 4.745 5.355 4.915 5.525 ;
        RECT 9.345 5.355 9.515 5.525 ;
        RECT 4.285 5.355 4.455 5.525 ;
        RECT 5.205 5.355 5.375 5.525 ;
        RECT 13.485 5.355 13.655 5.525 ;
        RECT 1.065 5.355 1.235 5.525 ;
        RECT 14.405 5.355 14.575 5.525 ;
        RECT 14.865 5.355 15.035 5.525 ;
        RECT 13.945 5.355 14.115 5.525 ;
      LAYER met1 ;
        RECT 0.000 5.200 22.080 5.680 ;
    END
  END VGND
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 -0.085 22.080 0.085 ;
        RECT 0.000 5.355 22.080 5.525 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT -0.190 1.305 22.270 4.135 ;
    END
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER li1 ;
        RECT 8.305 2.635 8.715 2.805 ;
        POLYGON 9.315 2.125 9.315 2.635 9.225 2.635 9.225 2.805 10.095 2.805 10.095 2.635 9.485 2.635 9.485 2.125 ;
        POLYGON 10.605 2.125 10.605 2.805 12.395 2.805 12.395 2.635 10.775 2.635 10.775 2.125 ;
        POLYGON 0.750 2.125 0.750 2.635 0.000 2.635 0.000 2.805 1.875 2.805 1.875 3.315 2.045 3.315 2.045 2.805 3.645 2.805 3.645 3.315 3.815 3.315 3.815 2.805 4.555 2.805 4.555 3.315 4.725 3.315 4.725 2.805 5.035 2.805 5.035 2.635 3.625 2.635 3.625 2.125 3.455 2.125 3.455 2.635 0.920 2.635 0.920 2.125 ;
        POLYGON 5.840 2.125 5.840 2.635 5.545 2.635 5.545 2.805 6.960 2.805 6.960 3.315 7.130 3.315 7.130 2.805 7.795 2.805 7.795 2.635 6.010 2.635 6.010 2.125 ;
        POLYGON 15.990 2.125 15.990 2.635 12.905 2.635 12.905 3.315 13.075 3.315 13.075 2.805 14.480 2.805 14.480 3.315 14.650 3.315 14.650 2.805 18.235 2.805 18.235 3.315 18.405 3.315 18.405 2.805 22.080 2.805 22.080 2.635 21.230 2.635 21.230 2.125 21.060 2.125 21.060 2.635 20.090 2.635 20.090 2.125 19.920 2.125 19.920 2.635 17.145 2.635 17.145 2.125 16.975 2.125 16.975 2.635 16.160 2.635 16.160 2.125 ;
      LAYER mcon ;
        RECT 15.325 2.635 15.495 2.805 ;
        RECT 13.945 2.635 14.115 2.805 ;
        RECT 13.485 2.635 13.655 2.805 ;
        RECT 13.025 2.635 13.195 2.805 ;
        RECT 11.645 2.635 11.815 2.805 ;
        RECT 11.185 2.635 11.355 2.805 ;
        RECT 9.805 2.635 9.975 2.805 ;
        RECT 9.345 2.635 9.515 2.805 ;
        RECT 16.705 2.635 16.875 2.805 ;
        RECT 20.385 2.635 20.555 2.805 ;
        RECT 6.125 2.635 6.295 2.805 ;
        RECT 14.405 2.635 14.575 2.805 ;
        RECT 8.425 2.635 8.595 2.805 ;
        RECT 1.985 2.635 2.155 2.805 ;
        RECT 7.505 2.635 7.675 2.805 ;
        RECT 18.545 2.635 18.715 2.805 ;
        RECT 17.165 2.635 17.335 2.805 ;
        RECT 2.905 2.635 3.075 2.805 ;
        RECT 10.725 2.635 10.895 2.805 ;
        RECT 19.925 2.635 20.095 2.805 ;
        RECT 0.605 2.635 0.775 2.805 ;
        RECT 0.145 2.635 0.315 2.805 ;
        RECT 19.005 2.635 19.175 2.805 ;
        RECT 7.045 2.635 7.215 2.805 ;
        RECT 20.845 2.635 21.015 2.805 ;
        RECT 19.465 2.635 19.635 2.805 ;
        RECT 18.085 2.635 18.255 2.805 ;
        RECT 14.865 2.635 15.035 2.805 ;
        RECT 3.365 2.635 3.535 2.805 ;
        RECT 21.305 2.635 21.475 2.805 ;
        RECT 12.105 2.635 12.275 2.805 ;
        RECT 16.245 2.635 16.415 2.805 ;
        RECT 21.765 2.635 21.935 2.805 ;
        RECT 5.665 2.635 5.835 2.805 ;
        RECT 15.785 2.635 15.955 2.805 ;
        RECT 17.625 2.635 17.795 2.805 ;
        RECT 4.745 2.635 4.915 2.805 ;
        RECT 3.825 2.635 3.995 2.805 ;
        RECT 2.445 2.635 2.615 2.805 ;
        RECT 1.525 2.635 1.695 2.805 ;
        RECT 1.065 2.635 1.235 2.805 ;
        RECT 4.285 2.635 4.455 2.805 ;
        RECT 6.585 2.635 6.755 2.805 ;
      LAYER met1 ;
        RECT 0.000 2.480 22.080 2.960 ;
    END
  END VPWR
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 20.135 0.765 20.305 1.325 ;
        POLYGON 21.665 0.265 21.665 2.455 21.835 2.455 21.835 1.615 21.935 1.615 21.935 1.445 21.835 1.445 21.835 0.265 ;
      LAYER mcon ;
        RECT 20.135 0.765 20.305 0.935 ;
        RECT 21.665 0.765 21.835 0.935 ;
      LAYER met1 ;
        POLYGON 20.075 0.735 20.075 0.965 20.365 0.965 20.365 0.920 21.605 0.920 21.605 0.965 21.895 0.965 21.895 0.735 21.605 0.735 21.605 0.780 20.365 0.780 20.365 0.735 ;
    END
  END Q
  PIN ERR
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 12.905 1.580 13.075 1.955 ;
        POLYGON 9.835 0.265 9.835 0.765 9.805 0.765 9.805 0.935 9.835 0.935 9.835 2.455 10.005 2.455 10.005 0.265 ;
      LAYER mcon ;
        RECT 9.835 1.785 10.005 1.955 ;
        RECT 12.905 1.785 13.075 1.955 ;
      LAYER met1 ;
        POLYGON 9.775 1.755 9.775 1.985 10.065 1.985 10.065 1.940 12.845 1.940 12.845 1.985 13.135 1.985 13.135 1.755 12.845 1.755 12.845 1.800 10.065 1.800 10.065 1.755 ;
    END
  END ERR
  OBS
      LAYER li1 ;
        RECT 14.105 0.765 14.275 1.095 ;
        RECT 15.775 0.765 15.945 1.095 ;
        RECT 17.870 0.765 18.040 1.095 ;
        RECT 18.640 0.765 18.810 1.095 ;
        RECT 16.760 1.105 16.930 1.500 ;
        RECT 0.535 1.170 0.705 1.615 ;
        RECT 15.295 1.170 15.465 1.615 ;
        RECT 21.325 1.000 21.495 1.615 ;
        RECT 9.225 1.105 9.395 1.910 ;
        RECT 14.525 1.580 14.695 1.955 ;
        RECT 15.775 1.580 15.945 1.955 ;
        RECT 17.870 1.580 18.040 1.955 ;
        RECT 19.060 1.580 19.230 1.955 ;
        POLYGON 0.195 0.265 0.195 2.455 0.365 2.455 0.365 0.935 1.165 0.935 1.165 1.095 1.335 1.095 1.335 0.935 1.965 0.935 1.965 1.325 2.135 1.325 2.135 0.765 0.365 0.765 0.365 0.265 ;
        RECT 2.380 0.265 2.550 2.455 ;
        POLYGON 2.900 0.265 2.900 2.455 3.070 2.455 3.070 1.955 3.890 1.955 3.890 1.000 3.720 1.000 3.720 1.785 3.070 1.785 3.070 0.265 ;
        RECT 4.060 0.265 4.230 2.455 ;
        RECT 13.245 0.265 13.415 2.455 ;
        RECT 13.765 0.265 13.935 2.455 ;
        RECT 14.865 0.265 15.035 2.455 ;
        POLYGON 17.530 0.265 17.530 1.785 16.375 1.785 16.375 1.445 16.205 1.445 16.205 1.955 16.545 1.955 16.545 2.455 16.715 2.455 16.715 1.955 17.530 1.955 17.530 2.455 17.700 2.455 17.700 0.265 ;
        RECT 18.300 0.265 18.470 2.455 ;
        POLYGON 19.400 0.265 19.400 2.455 19.570 2.455 19.570 1.955 20.350 1.955 20.350 2.455 20.520 2.455 20.520 1.785 19.570 1.785 19.570 0.265 ;
        RECT 0.195 2.985 0.365 3.315 ;
        RECT 1.395 2.985 1.565 3.315 ;
        POLYGON 5.205 0.265 5.205 3.315 5.375 3.315 5.375 1.615 6.275 1.615 6.275 1.000 6.105 1.000 6.105 1.445 5.375 1.445 5.375 0.265 ;
        RECT 7.965 0.265 8.135 3.315 ;
        RECT 16.390 2.985 16.560 3.315 ;
        RECT 17.590 2.985 17.760 3.315 ;
        RECT 8.395 3.485 8.565 3.860 ;
        RECT 9.225 3.485 9.395 3.860 ;
        RECT 3.860 3.825 4.030 4.270 ;
        RECT 14.695 3.485 14.865 4.270 ;
        RECT 4.340 3.940 4.510 4.335 ;
        RECT 8.885 0.265 9.055 4.335 ;
        RECT 15.175 3.940 15.345 4.335 ;
        RECT 0.410 4.110 0.580 4.440 ;
        RECT 1.180 3.825 1.350 4.440 ;
        POLYGON 2.140 3.485 2.140 4.165 1.830 4.165 1.830 4.110 1.660 4.110 1.660 4.440 1.830 4.440 1.830 4.335 2.140 4.335 2.140 4.440 2.310 4.440 2.310 3.485 ;
        RECT 17.375 4.110 17.545 4.440 ;
        RECT 18.020 3.485 18.190 4.440 ;
        RECT 3.215 4.345 3.385 4.675 ;
        POLYGON 10.945 3.145 10.945 4.675 11.115 4.675 11.115 3.315 11.855 3.315 11.855 3.860 12.025 3.860 12.025 3.145 ;
        RECT 11.375 3.530 11.545 4.675 ;
        RECT 13.120 3.530 13.290 4.675 ;
        RECT 14.140 3.485 14.310 4.675 ;
        RECT 0.195 4.845 0.365 5.175 ;
        POLYGON 0.625 2.985 0.625 3.315 0.840 3.315 0.840 4.845 0.625 4.845 0.625 5.175 1.010 5.175 1.010 2.985 ;
        RECT 1.395 4.845 1.565 5.175 ;
        RECT 2.355 4.845 2.525 5.175 ;
        POLYGON 2.785 2.985 2.785 5.175 3.045 5.175 3.045 4.845 2.955 4.845 2.955 3.655 5.635 3.655 5.635 3.860 5.805 3.860 5.805 3.485 2.955 3.485 2.955 3.315 3.045 3.315 3.045 2.985 ;
        RECT 3.645 4.845 3.815 5.175 ;
        POLYGON 5.850 2.985 5.850 3.315 5.975 3.315 5.975 4.845 5.850 4.845 5.850 5.175 6.145 5.175 6.145 2.985 ;
        POLYGON 6.315 2.985 6.315 5.175 6.540 5.175 6.540 4.845 6.485 4.845 6.485 4.675 9.875 4.675 9.875 3.530 9.705 3.530 9.705 4.505 6.485 4.505 6.485 3.315 6.540 3.315 6.540 2.985 ;
        POLYGON 7.720 4.845 7.720 5.175 7.890 5.175 7.890 5.015 9.595 5.015 9.595 4.845 ;
        POLYGON 10.265 1.105 10.265 2.985 9.920 2.985 9.920 3.315 10.265 3.315 10.265 4.845 9.920 4.845 9.920 5.175 10.435 5.175 10.435 1.105 ;
        POLYGON 12.565 0.265 12.565 4.845 12.070 4.845 12.070 5.175 12.735 5.175 12.735 0.265 ;
        POLYGON 13.335 2.985 13.335 3.315 13.460 3.315 13.460 4.845 13.335 4.845 13.335 5.175 13.630 5.175 13.630 2.985 ;
        POLYGON 13.800 2.985 13.800 5.175 14.025 5.175 14.025 4.845 13.970 4.845 13.970 3.315 14.025 3.315 14.025 2.985 ;
        POLYGON 14.480 4.505 14.480 5.175 14.650 5.175 14.650 4.675 15.870 4.675 15.870 5.175 16.040 5.175 16.040 4.505 ;
        RECT 16.390 4.845 16.560 5.175 ;
        POLYGON 16.820 2.985 16.820 3.315 16.945 3.315 16.945 4.845 16.820 4.845 16.820 5.175 17.115 5.175 17.115 2.985 ;
        RECT 17.590 4.845 17.760 5.175 ;
      LAYER mcon ;
        RECT 7.965 0.425 8.135 0.595 ;
        RECT 14.105 0.765 14.275 0.935 ;
        RECT 15.775 0.765 15.945 0.935 ;
        RECT 17.870 0.765 18.040 0.935 ;
        RECT 18.640 0.765 18.810 0.935 ;
        RECT 2.380 1.105 2.550 1.275 ;
        RECT 9.225 1.105 9.395 1.275 ;
        RECT 10.265 1.105 10.435 1.275 ;
        RECT 13.245 1.105 13.415 1.275 ;
        RECT 14.865 1.105 15.035 1.275 ;
        RECT 16.760 1.105 16.930 1.275 ;
        RECT 0.535 1.445 0.705 1.615 ;
        RECT 4.060 1.445 4.230 1.615 ;
        RECT 13.765 1.445 13.935 1.615 ;
        RECT 15.295 1.445 15.465 1.615 ;
        RECT 16.205 1.445 16.375 1.615 ;
        RECT 18.300 1.445 18.470 1.615 ;
        RECT 21.325 1.445 21.495 1.615 ;
        RECT 14.525 1.785 14.695 1.955 ;
        RECT 15.775 1.785 15.945 1.955 ;
        RECT 17.870 1.785 18.040 1.955 ;
        RECT 19.060 1.785 19.230 1.955 ;
        RECT 5.205 2.125 5.375 2.295 ;
        RECT 0.195 3.145 0.365 3.315 ;
        RECT 1.395 3.145 1.565 3.315 ;
        RECT 5.205 3.145 5.375 3.315 ;
        RECT 7.965 3.145 8.135 3.315 ;
        RECT 16.390 3.145 16.560 3.315 ;
        RECT 17.590 3.145 17.760 3.315 ;
        RECT 2.140 3.485 2.310 3.655 ;
        RECT 5.635 3.485 5.805 3.655 ;
        RECT 8.395 3.485 8.565 3.655 ;
        RECT 9.225 3.485 9.395 3.655 ;
        RECT 13.460 3.485 13.630 3.655 ;
        RECT 14.140 3.485 14.310 3.655 ;
        RECT 14.695 3.485 14.865 3.655 ;
        RECT 18.020 3.485 18.190 3.655 ;
        RECT 1.180 3.825 1.350 3.995 ;
        RECT 3.860 3.825 4.030 3.995 ;
        RECT 6.315 3.825 6.485 3.995 ;
        RECT 0.410 4.165 0.580 4.335 ;
        RECT 4.340 4.165 4.510 4.335 ;
        RECT 8.885 4.165 9.055 4.335 ;
        RECT 15.175 4.165 15.345 4.335 ;
        RECT 17.375 4.165 17.545 4.335 ;
        RECT 0.840 4.505 1.010 4.675 ;
        RECT 2.785 4.505 2.955 4.675 ;
        RECT 3.215 4.505 3.385 4.675 ;
        RECT 5.975 4.505 6.145 4.675 ;
        RECT 10.945 4.505 11.115 4.675 ;
        RECT 11.375 4.505 11.545 4.675 ;
        RECT 13.120 4.505 13.290 4.675 ;
        RECT 13.800 4.505 13.970 4.675 ;
        RECT 16.945 4.505 17.115 4.675 ;
        RECT 0.195 4.845 0.365 5.015 ;
        RECT 1.395 4.845 1.565 5.015 ;
        RECT 2.355 4.845 2.525 5.015 ;
        RECT 3.645 4.845 3.815 5.015 ;
        RECT 9.425 4.845 9.595 5.015 ;
        RECT 12.565 4.845 12.735 5.015 ;
        RECT 16.390 4.845 16.560 5.015 ;
        RECT 17.590 4.845 17.760 5.015 ;
      LAYER met1 ;
        POLYGON 7.905 0.395 7.905 0.625 8.195 0.625 8.195 0.580 14.075 0.580 14.075 0.735 14.045 0.735 14.045 0.965 14.335 0.965 14.335 0.735 14.305 0.735 14.305 0.580 15.745 0.580 15.745 0.735 15.715 0.735 15.715 0.965 16.005 0.965 16.005 0.735 15.975 0.735 15.975 0.580 17.840 0.580 17.840 0.735 17.810 0.735 17.810 0.965 18.100 0.965 18.100 0.735 18.070 0.735 18.070 0.580 18.610 0.580 18.610 0.735 18.580 0.735 18.580 0.965 18.870 0.965 18.870 0.735 18.840 0.735 18.840 0.580 18.870 0.580 18.870 0.440 8.195 0.440 8.195 0.395 ;
        POLYGON 2.320 1.075 2.320 1.305 2.610 1.305 2.610 1.260 9.165 1.260 9.165 1.305 9.455 1.305 9.455 1.075 9.165 1.075 9.165 1.120 2.610 1.120 2.610 1.075 ;
        POLYGON 10.205 1.075 10.205 1.305 10.495 1.305 10.495 1.260 13.185 1.260 13.185 1.305 13.475 1.305 13.475 1.075 13.185 1.075 13.185 1.120 10.495 1.120 10.495 1.075 ;
        POLYGON 14.805 1.075 14.805 1.305 15.095 1.305 15.095 1.260 16.700 1.260 16.700 1.305 16.990 1.305 16.990 1.075 16.700 1.075 16.700 1.120 15.095 1.120 15.095 1.075 ;
        POLYGON 0.475 1.415 0.475 1.645 0.765 1.645 0.765 1.600 4.000 1.600 4.000 1.645 4.290 1.645 4.290 1.600 13.705 1.600 13.705 1.645 13.995 1.645 13.995 1.415 13.705 1.415 13.705 1.460 4.290 1.460 4.290 1.415 4.000 1.415 4.000 1.460 0.765 1.460 0.765 1.415 ;
        POLYGON 15.235 1.415 15.235 1.645 15.525 1.645 15.525 1.600 16.145 1.600 16.145 1.645 16.435 1.645 16.435 1.415 16.145 1.415 16.145 1.460 15.525 1.460 15.525 1.415 ;
        POLYGON 18.240 1.415 18.240 1.645 18.530 1.645 18.530 1.600 21.265 1.600 21.265 1.645 21.555 1.645 21.555 1.415 21.265 1.415 21.265 1.460 18.530 1.460 18.530 1.415 ;
        POLYGON 14.465 1.755 14.465 1.985 14.495 1.985 14.495 2.140 5.435 2.140 5.435 2.095 5.145 2.095 5.145 2.325 5.435 2.325 5.435 2.280 19.290 2.280 19.290 2.140 19.260 2.140 19.260 1.985 19.290 1.985 19.290 1.755 19.000 1.755 19.000 1.985 19.030 1.985 19.030 2.140 18.070 2.140 18.070 1.985 18.100 1.985 18.100 1.755 17.810 1.755 17.810 1.985 17.840 1.985 17.840 2.140 15.975 2.140 15.975 1.985 16.005 1.985 16.005 1.755 15.715 1.755 15.715 1.985 15.745 1.985 15.745 2.140 14.725 2.140 14.725 1.985 14.755 1.985 14.755 1.755 ;
        POLYGON 0.135 3.115 0.135 3.345 0.425 3.345 0.425 3.300 1.335 3.300 1.335 3.345 1.625 3.345 1.625 3.115 1.335 3.115 1.335 3.160 0.425 3.160 0.425 3.115 ;
        POLYGON 16.330 3.115 16.330 3.345 16.620 3.345 16.620 3.300 17.530 3.300 17.530 3.345 17.820 3.345 17.820 3.115 17.530 3.115 17.530 3.160 16.620 3.160 16.620 3.115 ;
        POLYGON 5.145 3.115 5.145 3.160 2.080 3.160 2.080 3.300 2.110 3.300 2.110 3.455 2.080 3.455 2.080 3.685 2.370 3.685 2.370 3.455 2.340 3.455 2.340 3.300 5.145 3.300 5.145 3.345 5.435 3.345 5.435 3.115 ;
        POLYGON 5.575 3.455 5.575 3.685 5.865 3.685 5.865 3.640 8.335 3.640 8.335 3.685 8.625 3.685 8.625 3.455 8.335 3.455 8.335 3.500 5.865 3.500 5.865 3.455 ;
        POLYGON 9.165 3.455 9.165 3.685 9.455 3.685 9.455 3.640 13.400 3.640 13.400 3.685 13.690 3.685 13.690 3.640 14.080 3.640 14.080 3.685 14.370 3.685 14.370 3.455 14.080 3.455 14.080 3.500 13.690 3.500 13.690 3.455 13.400 3.455 13.400 3.500 9.455 3.500 9.455 3.455 ;
        POLYGON 7.905 3.115 7.905 3.345 8.195 3.345 8.195 3.300 14.665 3.300 14.665 3.455 14.635 3.455 14.635 3.685 14.925 3.685 14.925 3.640 17.960 3.640 17.960 3.685 18.250 3.685 18.250 3.455 17.960 3.455 17.960 3.500 14.925 3.500 14.925 3.455 14.895 3.455 14.895 3.300 14.925 3.300 14.925 3.160 8.195 3.160 8.195 3.115 ;
        POLYGON 1.120 3.795 1.120 4.025 1.410 4.025 1.410 3.980 3.800 3.980 3.800 4.025 4.090 4.025 4.090 3.980 6.255 3.980 6.255 4.025 6.545 4.025 6.545 3.795 6.255 3.795 6.255 3.840 4.090 3.840 4.090 3.795 3.800 3.795 3.800 3.840 1.410 3.840 1.410 3.795 ;
        POLYGON 0.350 4.135 0.350 4.365 0.640 4.365 0.640 4.320 4.280 4.320 4.280 4.365 4.570 4.365 4.570 4.320 8.825 4.320 8.825 4.365 9.115 4.365 9.115 4.320 15.115 4.320 15.115 4.365 15.405 4.365 15.405 4.320 17.315 4.320 17.315 4.365 17.605 4.365 17.605 4.135 17.315 4.135 17.315 4.180 15.405 4.180 15.405 4.135 15.115 4.135 15.115 4.180 9.115 4.180 9.115 4.135 8.825 4.135 8.825 4.180 4.570 4.180 4.570 4.135 4.280 4.135 4.280 4.180 0.640 4.180 0.640 4.135 ;
        POLYGON 0.780 4.475 0.780 4.705 1.070 4.705 1.070 4.660 2.725 4.660 2.725 4.705 3.015 4.705 3.015 4.475 2.725 4.475 2.725 4.520 1.070 4.520 1.070 4.475 ;
        POLYGON 3.155 4.475 3.155 4.705 3.445 4.705 3.445 4.660 5.915 4.660 5.915 4.705 6.205 4.705 6.205 4.660 10.885 4.660 10.885 4.705 11.175 4.705 11.175 4.475 10.885 4.475 10.885 4.520 6.205 4.520 6.205 4.475 5.915 4.475 5.915 4.520 3.445 4.520 3.445 4.475 ;
        POLYGON 11.315 4.475 11.315 4.705 11.605 4.705 11.605 4.660 13.060 4.660 13.060 4.705 13.350 4.705 13.350 4.660 13.740 4.660 13.740 4.705 14.030 4.705 14.030 4.660 16.885 4.660 16.885 4.705 17.175 4.705 17.175 4.475 16.885 4.475 16.885 4.520 14.030 4.520 14.030 4.475 13.740 4.475 13.740 4.520 13.350 4.520 13.350 4.475 13.060 4.475 13.060 4.520 11.605 4.520 11.605 4.475 ;
        POLYGON 0.135 4.815 0.135 5.045 0.425 5.045 0.425 5.000 1.335 5.000 1.335 5.045 1.625 5.045 1.625 4.815 1.335 4.815 1.335 4.860 0.425 4.860 0.425 4.815 ;
        POLYGON 2.295 4.815 2.295 5.045 2.585 5.045 2.585 5.000 3.585 5.000 3.585 5.045 3.875 5.045 3.875 4.815 3.585 4.815 3.585 4.860 2.585 4.860 2.585 4.815 ;
        POLYGON 9.365 4.815 9.365 5.045 9.655 5.045 9.655 5.000 12.505 5.000 12.505 5.045 12.795 5.045 12.795 4.815 12.505 4.815 12.505 4.860 9.655 4.860 9.655 4.815 ;
        POLYGON 16.330 4.815 16.330 5.045 16.620 5.045 16.620 5.000 17.530 5.000 17.530 5.045 17.820 5.045 17.820 4.815 17.530 4.815 17.530 4.860 16.620 4.860 16.620 4.815 ;
  END
END ub_tms_1

END LIBRARY
