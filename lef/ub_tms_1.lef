VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO ub_tms_1
  CLASS CORE ;
  FOREIGN ub_tms_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 21.160 BY 5.440 ;
  SYMMETRY X Y ;
  SITE ubslack_double ;
  PIN CK
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        POLYGON 4.795 1.000 4.795 1.105 4.745 1.105 4.745 1.275 4.795 1.275 4.795 1.330 4.965 1.330 4.965 1.000 ;
    END
  END CK
  PIN D
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        POLYGON 3.240 1.000 3.240 1.330 3.410 1.330 3.410 1.275 3.535 1.275 3.535 1.105 3.410 1.105 3.410 1.000 ;
    END
  END D
  PIN RN
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        POLYGON 15.155 0.765 15.155 1.095 15.325 1.095 15.325 0.935 16.090 0.935 16.090 1.275 16.260 1.275 16.260 0.765 ;
        RECT 19.925 0.995 20.095 1.325 ;
      LAYER mcon ;
        RECT 16.090 1.105 16.260 1.275 ;
        RECT 19.925 1.105 20.095 1.275 ;
      LAYER met1 ;
        POLYGON 16.030 1.075 16.030 1.305 16.320 1.305 16.320 1.260 19.865 1.260 19.865 1.305 20.155 1.305 20.155 1.075 19.865 1.075 19.865 1.120 16.320 1.120 16.320 1.075 ;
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
        RECT 10.605 3.825 10.775 3.995 ;
        RECT 15.655 3.825 15.825 3.995 ;
        RECT 16.605 3.825 16.775 3.995 ;
        RECT 6.745 3.825 6.915 3.995 ;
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
        POLYGON 0.000 -0.085 0.000 0.085 0.750 0.085 0.750 0.595 0.920 0.595 0.920 0.085 3.455 0.085 3.455 0.595 3.625 0.595 3.625 0.085 4.580 0.085 4.580 0.595 4.750 0.595 4.750 0.085 7.345 0.085 7.345 0.595 7.515 0.595 7.515 0.085 9.315 0.085 9.315 0.595 9.485 0.595 9.485 0.085 10.605 0.085 10.605 0.595 10.775 0.595 10.775 0.085 14.890 0.085 14.890 0.595 15.060 0.595 15.060 0.085 20.140 0.085 20.140 0.595 20.310 0.595 20.310 0.085 21.160 0.085 21.160 -0.085 ;
      LAYER mcon ;
        RECT 11.185 -0.085 11.355 0.085 ;
        RECT 10.725 -0.085 10.895 0.085 ;
        RECT 20.845 -0.085 21.015 0.085 ;
        RECT 20.385 -0.085 20.555 0.085 ;
        RECT 8.885 -0.085 9.055 0.085 ;
        RECT 6.125 -0.085 6.295 0.085 ;
        RECT 9.805 -0.085 9.975 0.085 ;
        RECT 5.665 -0.085 5.835 0.085 ;
        RECT 13.945 -0.085 14.115 0.085 ;
        RECT 19.925 -0.085 20.095 0.085 ;
        RECT 5.205 -0.085 5.375 0.085 ;
        RECT 15.785 -0.085 15.955 0.085 ;
        RECT 14.865 -0.085 15.035 0.085 ;
        RECT 16.705 -0.085 16.875 0.085 ;
        RECT 14.405 -0.085 14.575 0.085 ;
        RECT 9.345 -0.085 9.515 0.085 ;
        RECT 18.545 -0.085 18.715 0.085 ;
        RECT 17.165 -0.085 17.335 0.085 ;
        RECT 4.285 -0.085 4.455 0.085 ;
        RECT 8.425 -0.085 8.595 0.085 ;
        RECT 0.145 -0.085 0.315 0.085 ;
        RECT 17.625 -0.085 17.795 0.085 ;
        RECT 3.825 -0.085 3.995 0.085 ;
        RECT 18.085 -0.085 18.255 0.085 ;
        RECT 6.585 -0.085 6.755 0.085 ;
        RECT 15.325 -0.085 15.495 0.085 ;
        RECT 16.245 -0.085 16.415 0.085 ;
        RECT 19.005 -0.085 19.175 0.085 ;
        RECT 19.465 -0.085 19.635 0.085 ;
        RECT 13.485 -0.085 13.655 0.085 ;
        RECT 13.025 -0.085 13.195 0.085 ;
        RECT 1.985 -0.085 2.155 0.085 ;
        RECT 12.105 -0.085 12.275 0.085 ;
        RECT 11.645 -0.085 11.815 0.085 ;
        RECT 4.745 -0.085 4.915 0.085 ;
        RECT 7.045 -0.085 7.215 0.085 ;
        RECT 3.365 -0.085 3.535 0.085 ;
        RECT 2.905 -0.085 3.075 0.085 ;
        RECT 0.605 -0.085 0.775 0.085 ;
        RECT 7.965 -0.085 8.135 0.085 ;
        RECT 10.265 -0.085 10.435 0.085 ;
        RECT 2.445 -0.085 2.615 0.085 ;
        RECT 7.505 -0.085 7.675 0.085 ;
        RECT 1.525 -0.085 1.695 0.085 ;
        RECT 12.565 -0.085 12.735 0.085 ;
        RECT 1.065 -0.085 1.235 0.085 ;
      LAYER met1 ;
        RECT 0.000 -0.240 21.160 0.240 ;
    END
    PORT
      LAYER li1 ;
        POLYGON 1.875 4.845 1.875 5.355 0.000 5.355 0.000 5.525 21.160 5.525 21.160 5.355 18.405 5.355 18.405 4.845 18.235 4.845 18.235 5.355 15.080 5.355 15.080 4.845 14.910 4.845 14.910 5.355 13.075 5.355 13.075 4.845 12.905 4.845 12.905 5.355 7.130 5.355 7.130 4.845 6.960 4.845 6.960 5.355 4.725 5.355 4.725 4.845 4.555 4.845 4.555 5.355 2.045 5.355 2.045 4.845 ;
      LAYER mcon ;
        RECT 1.065 5.355 1.235 5.525 ;
        RECT 0.605 5.355 0.775 5.525 ;
        RECT 0.145 5.355 0.315 5.525 ;
        RECT 20.845 5.355 21.015 5.525 ;
        RECT 20.385 5.355 20.555 5.525 ;
        RECT 19.465 5.355 19.635 5.525 ;
        RECT 19.005 5.355 19.175 5.525 ;
        RECT 18.545 5.355 18.715 5.525 ;
        RECT 18.085 5.355 18.255 5.525 ;
        RECT 17.165 5.355 17.335 5.525 ;
        RECT 16.245 5.355 16.415 5.525 ;
        RECT 10.725 5.355 10.895 5.525 ;
        RECT 17.625 5.355 17.795 5.525 ;
        RECT 15.325 5.355 15.495 5.525 ;
        RECT 12.565 5.355 12.735 5.525 ;
        RECT 6.125 5.355 6.295 5.525 ;
        RECT 19.925 5.355 20.095 5.525 ;
        RECT 1.525 5.355 1.695 5.525 ;
        RECT 4.745 5.355 4.915 5.525 ;
        RECT 6.585 5.355 6.755 5.525 ;
        RECT 16.705 5.355 16.875 5.525 ;
        RECT 3.365 5.355 3.535 5.525 ;
        RECT 2.445 5.355 2.615 5.525 ;
        RECT 3.825 5.355 3.995 5.525 ;
        RECT 1.985 5.355 2.155 5.525 ;
        RECT 8.425 5.355 8.595 5.525 ;
        RECT 7.965 5.355 8.135 5.525 ;
        RECT 10.265 5.355 10.435 5.525 ;
        RECT 8.885 5.355 9.055 5.525 ;
        RECT 12.105 5.355 12.275 5.525 ;
        RECT 7.505 5.355 7.675 5.525 ;
        RECT 11.645 5.355 11.815 5.525 ;
        RECT 13.025 5.355 13.195 5.525 ;
        RECT 9.805 5.355 9.975 5.525 ;
        RECT 5.665 5.355 5.835 5.525 ;
        RECT 7.045 5.355 7.215 5.525 ;
        RECT 2.905 5.355 3.075 5.525 ;
        RECT 9.345 5.355 9.515 5.525 ;
        RECT 4.285 5.355 4.455 5.525 ;
        RECT 5.205 5.355 5.375 5.525 ;
        RECT 13.485 5.355 13.655 5.525 ;
        RECT 14.865 5.355 15.035 5.525 ;
        RECT 14.405 5.355 14.575 5.525 ;
        RECT 13.945 5.355 14.115 5.525 ;
        RECT 15.785 5.355 15.955 5.525 ;
        RECT 11.185 5.355 11.355 5.525 ;
      LAYER met1 ;
        RECT 0.000 5.200 21.160 5.680 ;
    END
  END VGND
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 -0.085 21.160 0.085 ;
        RECT 0.000 5.355 21.160 5.525 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT -0.190 1.305 21.350 4.135 ;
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
        POLYGON 0.750 2.125 0.750 2.635 0.000 2.635 0.000 2.805 1.875 2.805 1.875 3.315 2.045 3.315 2.045 2.805 3.645 2.805 3.645 3.315 3.815 3.315 3.815 2.805 4.555 2.805 4.555 3.315 4.725 3.315 4.725 2.805 5.035 2.805 5.035 2.635 4.750 2.635 4.750 2.125 4.580 2.125 4.580 2.635 3.625 2.635 3.625 2.125 3.455 2.125 3.455 2.635 0.920 2.635 0.920 2.125 ;
        POLYGON 7.345 2.125 7.345 2.635 5.545 2.635 5.545 2.805 6.960 2.805 6.960 3.315 7.130 3.315 7.130 2.805 7.795 2.805 7.795 2.635 7.515 2.635 7.515 2.125 ;
        POLYGON 14.890 2.125 14.890 2.635 12.905 2.635 12.905 3.315 13.075 3.315 13.075 2.805 14.480 2.805 14.480 3.315 14.650 3.315 14.650 2.805 18.235 2.805 18.235 3.315 18.405 3.315 18.405 2.805 21.160 2.805 21.160 2.635 20.310 2.635 20.310 2.125 20.140 2.125 20.140 2.635 18.990 2.635 18.990 2.125 18.820 2.125 18.820 2.635 16.045 2.635 16.045 2.125 15.875 2.125 15.875 2.635 15.060 2.635 15.060 2.125 ;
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
        RECT 6.125 2.635 6.295 2.805 ;
        RECT 20.385 2.635 20.555 2.805 ;
        RECT 15.785 2.635 15.955 2.805 ;
        RECT 12.105 2.635 12.275 2.805 ;
        RECT 16.245 2.635 16.415 2.805 ;
        RECT 17.165 2.635 17.335 2.805 ;
        RECT 2.905 2.635 3.075 2.805 ;
        RECT 10.725 2.635 10.895 2.805 ;
        RECT 19.925 2.635 20.095 2.805 ;
        RECT 0.605 2.635 0.775 2.805 ;
        RECT 0.145 2.635 0.315 2.805 ;
        RECT 19.005 2.635 19.175 2.805 ;
        RECT 7.045 2.635 7.215 2.805 ;
        RECT 18.085 2.635 18.255 2.805 ;
        RECT 19.465 2.635 19.635 2.805 ;
        RECT 14.865 2.635 15.035 2.805 ;
        RECT 3.365 2.635 3.535 2.805 ;
        RECT 20.845 2.635 21.015 2.805 ;
        RECT 5.665 2.635 5.835 2.805 ;
        RECT 17.625 2.635 17.795 2.805 ;
        RECT 4.745 2.635 4.915 2.805 ;
        RECT 3.825 2.635 3.995 2.805 ;
        RECT 2.445 2.635 2.615 2.805 ;
        RECT 1.525 2.635 1.695 2.805 ;
        RECT 1.065 2.635 1.235 2.805 ;
        RECT 4.285 2.635 4.455 2.805 ;
        RECT 6.585 2.635 6.755 2.805 ;
        RECT 18.545 2.635 18.715 2.805 ;
        RECT 7.505 2.635 7.675 2.805 ;
        RECT 14.405 2.635 14.575 2.805 ;
        RECT 1.985 2.635 2.155 2.805 ;
        RECT 8.425 2.635 8.595 2.805 ;
      LAYER met1 ;
        RECT 0.000 2.480 21.160 2.960 ;
    END
  END VPWR
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        POLYGON 19.035 0.765 19.035 1.325 19.205 1.325 19.205 0.935 19.635 0.935 19.635 0.765 ;
        RECT 20.745 0.265 20.915 2.455 ;
      LAYER mcon ;
        RECT 19.035 0.765 19.205 0.935 ;
        RECT 20.745 0.765 20.915 0.935 ;
      LAYER met1 ;
        POLYGON 18.975 0.735 18.975 0.965 19.265 0.965 19.265 0.920 20.685 0.920 20.685 0.965 20.975 0.965 20.975 0.735 20.685 0.735 20.685 0.780 19.265 0.780 19.265 0.735 ;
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
        RECT 6.065 0.765 6.235 1.095 ;
        RECT 14.675 0.765 14.845 1.095 ;
        RECT 16.770 0.765 16.940 1.095 ;
        RECT 17.540 0.765 17.710 1.095 ;
        RECT 15.660 1.105 15.830 1.500 ;
        RECT 14.195 1.170 14.365 1.615 ;
        RECT 20.405 1.000 20.575 1.615 ;
        RECT 9.225 1.445 9.395 1.910 ;
        RECT 0.535 1.170 0.705 1.955 ;
        RECT 6.485 1.580 6.655 1.955 ;
        RECT 7.560 1.000 7.730 1.955 ;
        RECT 14.675 1.580 14.845 1.955 ;
        RECT 16.770 1.580 16.940 1.955 ;
        RECT 17.960 1.580 18.130 1.955 ;
        POLYGON 0.195 0.265 0.195 2.455 0.365 2.455 0.365 0.935 1.165 0.935 1.165 1.095 1.335 1.095 1.335 0.935 1.965 0.935 1.965 1.325 2.135 1.325 2.135 0.765 0.365 0.765 0.365 0.265 ;
        RECT 2.380 0.265 2.550 2.455 ;
        POLYGON 2.900 0.265 2.900 2.455 3.070 2.455 3.070 1.955 3.890 1.955 3.890 1.000 3.720 1.000 3.720 1.785 3.070 1.785 3.070 0.265 ;
        RECT 4.060 0.265 4.230 2.455 ;
        RECT 5.725 0.265 5.895 2.455 ;
        RECT 6.825 0.265 6.995 2.455 ;
        RECT 13.245 0.265 13.415 2.455 ;
        RECT 13.765 0.265 13.935 2.455 ;
        POLYGON 16.430 0.265 16.430 1.785 15.275 1.785 15.275 1.445 15.105 1.445 15.105 1.955 15.445 1.955 15.445 2.455 15.615 2.455 15.615 1.955 16.430 1.955 16.430 2.455 16.600 2.455 16.600 0.265 ;
        RECT 17.200 0.265 17.370 2.455 ;
        POLYGON 18.300 0.265 18.300 2.455 18.470 2.455 18.470 1.955 19.250 1.955 19.250 2.455 19.420 2.455 19.420 1.785 18.470 1.785 18.470 0.265 ;
        RECT 0.195 2.985 0.365 3.315 ;
        RECT 1.395 2.985 1.565 3.315 ;
        RECT 5.205 0.265 5.375 3.315 ;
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
        POLYGON 10.265 0.765 10.265 2.985 9.920 2.985 9.920 3.315 10.265 3.315 10.265 4.845 9.920 4.845 9.920 5.175 10.435 5.175 10.435 0.765 ;
        POLYGON 12.565 0.265 12.565 4.845 12.070 4.845 12.070 5.175 12.735 5.175 12.735 0.265 ;
        POLYGON 13.335 2.985 13.335 3.315 13.460 3.315 13.460 4.845 13.335 4.845 13.335 5.175 13.630 5.175 13.630 2.985 ;
        POLYGON 13.800 2.985 13.800 5.175 14.025 5.175 14.025 4.845 13.970 4.845 13.970 3.315 14.025 3.315 14.025 2.985 ;
        POLYGON 14.480 4.505 14.480 5.175 14.650 5.175 14.650 4.675 15.870 4.675 15.870 5.175 16.040 5.175 16.040 4.505 ;
        RECT 16.390 4.845 16.560 5.175 ;
        POLYGON 16.820 2.985 16.820 3.315 16.945 3.315 16.945 4.845 16.820 4.845 16.820 5.175 17.115 5.175 17.115 2.985 ;
        RECT 17.590 4.845 17.760 5.175 ;
      LAYER mcon ;
        RECT 7.965 0.425 8.135 0.595 ;
        RECT 6.065 0.765 6.235 0.935 ;
        RECT 10.265 0.765 10.435 0.935 ;
        RECT 13.245 0.765 13.415 0.935 ;
        RECT 14.675 0.765 14.845 0.935 ;
        RECT 16.770 0.765 16.940 0.935 ;
        RECT 17.540 0.765 17.710 0.935 ;
        RECT 6.825 1.105 6.995 1.275 ;
        RECT 13.765 1.105 13.935 1.275 ;
        RECT 15.660 1.105 15.830 1.275 ;
        RECT 2.380 1.445 2.550 1.615 ;
        RECT 9.225 1.445 9.395 1.615 ;
        RECT 14.195 1.445 14.365 1.615 ;
        RECT 15.105 1.445 15.275 1.615 ;
        RECT 17.200 1.445 17.370 1.615 ;
        RECT 20.405 1.445 20.575 1.615 ;
        RECT 0.535 1.785 0.705 1.955 ;
        RECT 4.060 1.785 4.230 1.955 ;
        RECT 5.725 1.785 5.895 1.955 ;
        RECT 6.485 1.785 6.655 1.955 ;
        RECT 7.560 1.785 7.730 1.955 ;
        RECT 14.675 1.785 14.845 1.955 ;
        RECT 16.770 1.785 16.940 1.955 ;
        RECT 17.960 1.785 18.130 1.955 ;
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
        POLYGON 10.205 0.735 10.205 0.965 10.495 0.965 10.495 0.920 13.185 0.920 13.185 0.965 13.475 0.965 13.475 0.735 13.185 0.735 13.185 0.780 10.495 0.780 10.495 0.735 ;
        POLYGON 7.905 0.395 7.905 0.440 6.005 0.440 6.005 0.580 6.035 0.580 6.035 0.735 6.005 0.735 6.005 0.965 6.295 0.965 6.295 0.735 6.265 0.735 6.265 0.580 7.905 0.580 7.905 0.625 8.195 0.625 8.195 0.580 14.645 0.580 14.645 0.735 14.615 0.735 14.615 0.965 14.905 0.965 14.905 0.735 14.875 0.735 14.875 0.580 16.740 0.580 16.740 0.735 16.710 0.735 16.710 0.965 17.000 0.965 17.000 0.735 16.970 0.735 16.970 0.580 17.510 0.580 17.510 0.735 17.480 0.735 17.480 0.965 17.770 0.965 17.770 0.735 17.740 0.735 17.740 0.580 17.770 0.580 17.770 0.440 8.195 0.440 8.195 0.395 ;
        POLYGON 6.765 1.075 6.765 1.305 7.055 1.305 7.055 1.260 13.705 1.260 13.705 1.305 13.995 1.305 13.995 1.260 15.600 1.260 15.600 1.305 15.890 1.305 15.890 1.075 15.600 1.075 15.600 1.120 13.995 1.120 13.995 1.075 13.705 1.075 13.705 1.120 7.055 1.120 7.055 1.075 ;
        POLYGON 2.320 1.415 2.320 1.645 2.610 1.645 2.610 1.600 9.165 1.600 9.165 1.645 9.455 1.645 9.455 1.415 9.165 1.415 9.165 1.460 2.610 1.460 2.610 1.415 ;
        POLYGON 14.135 1.415 14.135 1.645 14.425 1.645 14.425 1.600 15.045 1.600 15.045 1.645 15.335 1.645 15.335 1.415 15.045 1.415 15.045 1.460 14.425 1.460 14.425 1.415 ;
        POLYGON 17.140 1.415 17.140 1.645 17.430 1.645 17.430 1.600 20.345 1.600 20.345 1.645 20.635 1.645 20.635 1.415 20.345 1.415 20.345 1.460 17.430 1.460 17.430 1.415 ;
        POLYGON 0.475 1.755 0.475 1.985 0.765 1.985 0.765 1.940 4.000 1.940 4.000 1.985 4.290 1.985 4.290 1.940 5.665 1.940 5.665 1.985 5.955 1.985 5.955 1.755 5.665 1.755 5.665 1.800 4.290 1.800 4.290 1.755 4.000 1.755 4.000 1.800 0.765 1.800 0.765 1.755 ;
        POLYGON 6.425 1.755 6.425 1.985 6.455 1.985 6.455 2.140 5.435 2.140 5.435 2.095 5.145 2.095 5.145 2.325 5.435 2.325 5.435 2.280 18.190 2.280 18.190 2.140 18.160 2.140 18.160 1.985 18.190 1.985 18.190 1.755 17.900 1.755 17.900 1.985 17.930 1.985 17.930 2.140 16.970 2.140 16.970 1.985 17.000 1.985 17.000 1.755 16.710 1.755 16.710 1.985 16.740 1.985 16.740 2.140 14.875 2.140 14.875 1.985 14.905 1.985 14.905 1.755 14.615 1.755 14.615 1.985 14.645 1.985 14.645 2.140 7.760 2.140 7.760 1.985 7.790 1.985 7.790 1.755 7.500 1.755 7.500 1.985 7.530 1.985 7.530 2.140 6.685 2.140 6.685 1.985 6.715 1.985 6.715 1.755 ;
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
