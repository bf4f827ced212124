VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO ub_tms_1
  CLASS CORE ;
  FOREIGN ub_tms_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 19.780 BY 5.440 ;
  SYMMETRY X Y ;
  SITE ubslack_double ;
  PIN CK
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        POLYGON 5.205 0.765 5.205 0.935 5.225 0.935 5.225 1.325 5.395 1.325 5.395 0.765 ;
    END
  END CK
  PIN D
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 4.745 0.765 4.915 1.325 ;
    END
  END D
  PIN RN
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        POLYGON 11.280 0.765 11.280 1.095 11.450 1.095 11.450 0.935 11.925 0.935 11.925 1.615 12.095 1.615 12.095 0.765 ;
        RECT 18.085 0.995 18.255 1.615 ;
      LAYER mcon ;
        RECT 11.925 1.445 12.095 1.615 ;
        RECT 18.085 1.445 18.255 1.615 ;
      LAYER met1 ;
        POLYGON 11.865 1.415 11.865 1.645 12.155 1.645 12.155 1.600 18.025 1.600 18.025 1.645 18.315 1.645 18.315 1.415 18.025 1.415 18.025 1.460 12.155 1.460 12.155 1.415 ;
    END
  END RN
  PIN RN_ERR
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 7.965 3.145 8.135 3.860 ;
    END
  END RN_ERR
  PIN M
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 7.205 3.530 7.375 3.995 ;
        RECT 11.065 3.530 11.235 3.995 ;
        POLYGON 16.575 3.825 16.575 4.270 16.745 4.270 16.745 3.995 17.335 3.995 17.335 3.825 ;
        RECT 17.525 3.825 17.695 4.440 ;
      LAYER mcon ;
        RECT 11.065 3.825 11.235 3.995 ;
        RECT 16.575 3.825 16.745 3.995 ;
        RECT 17.525 3.825 17.695 3.995 ;
        RECT 7.205 3.825 7.375 3.995 ;
      LAYER met1 ;
        POLYGON 7.145 3.795 7.145 4.025 7.435 4.025 7.435 3.980 11.005 3.980 11.005 4.025 11.295 4.025 11.295 3.980 16.515 3.980 16.515 4.025 16.805 4.025 16.805 3.980 17.465 3.980 17.465 4.025 17.755 4.025 17.755 3.795 17.465 3.795 17.465 3.840 16.805 3.840 16.805 3.795 16.515 3.795 16.515 3.840 11.295 3.840 11.295 3.795 11.005 3.795 11.005 3.840 7.435 3.840 7.435 3.795 ;
    END
  END M
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER li1 ;
        POLYGON 0.000 -0.085 0.000 0.085 0.195 0.085 0.195 0.595 0.365 0.595 0.365 0.085 3.035 0.085 3.035 0.595 3.205 0.595 3.205 0.085 4.960 0.085 4.960 0.595 5.130 0.595 5.130 0.085 7.815 0.085 7.815 0.595 7.985 0.595 7.985 0.085 9.775 0.085 9.775 0.595 9.945 0.595 9.945 0.085 11.065 0.085 11.065 0.595 11.235 0.595 11.235 0.085 18.300 0.085 18.300 0.595 18.470 0.595 18.470 0.085 19.780 0.085 19.780 -0.085 ;
      LAYER mcon ;
        RECT 13.485 -0.085 13.655 0.085 ;
        RECT 13.025 -0.085 13.195 0.085 ;
        RECT 12.105 -0.085 12.275 0.085 ;
        RECT 11.645 -0.085 11.815 0.085 ;
        RECT 11.185 -0.085 11.355 0.085 ;
        RECT 6.125 -0.085 6.295 0.085 ;
        RECT 4.745 -0.085 4.915 0.085 ;
        RECT 4.285 -0.085 4.455 0.085 ;
        RECT 3.825 -0.085 3.995 0.085 ;
        RECT 2.905 -0.085 3.075 0.085 ;
        RECT 5.205 -0.085 5.375 0.085 ;
        RECT 15.785 -0.085 15.955 0.085 ;
        RECT 14.865 -0.085 15.035 0.085 ;
        RECT 16.705 -0.085 16.875 0.085 ;
        RECT 14.405 -0.085 14.575 0.085 ;
        RECT 17.165 -0.085 17.335 0.085 ;
        RECT 18.545 -0.085 18.715 0.085 ;
        RECT 9.345 -0.085 9.515 0.085 ;
        RECT 17.625 -0.085 17.795 0.085 ;
        RECT 18.085 -0.085 18.255 0.085 ;
        RECT 16.245 -0.085 16.415 0.085 ;
        RECT 19.005 -0.085 19.175 0.085 ;
        RECT 19.465 -0.085 19.635 0.085 ;
        RECT 10.725 -0.085 10.895 0.085 ;
        RECT 13.945 -0.085 14.115 0.085 ;
        RECT 3.365 -0.085 3.535 0.085 ;
        RECT 7.045 -0.085 7.215 0.085 ;
        RECT 0.605 -0.085 0.775 0.085 ;
        RECT 0.145 -0.085 0.315 0.085 ;
        RECT 8.425 -0.085 8.595 0.085 ;
        RECT 8.885 -0.085 9.055 0.085 ;
        RECT 12.565 -0.085 12.735 0.085 ;
        RECT 1.525 -0.085 1.695 0.085 ;
        RECT 1.065 -0.085 1.235 0.085 ;
        RECT 7.505 -0.085 7.675 0.085 ;
        RECT 15.325 -0.085 15.495 0.085 ;
        RECT 6.585 -0.085 6.755 0.085 ;
        RECT 5.665 -0.085 5.835 0.085 ;
        RECT 9.805 -0.085 9.975 0.085 ;
        RECT 1.985 -0.085 2.155 0.085 ;
        RECT 7.965 -0.085 8.135 0.085 ;
        RECT 10.265 -0.085 10.435 0.085 ;
        RECT 2.445 -0.085 2.615 0.085 ;
      LAYER met1 ;
        RECT 0.000 -0.240 19.780 0.240 ;
    END
    PORT
      LAYER li1 ;
        POLYGON 1.875 4.845 1.875 5.355 0.000 5.355 0.000 5.525 19.780 5.525 19.780 5.355 19.325 5.355 19.325 4.845 19.155 4.845 19.155 5.355 16.000 5.355 16.000 4.845 15.830 4.845 15.830 5.355 13.995 5.355 13.995 4.845 13.825 4.845 13.825 5.355 7.590 5.355 7.590 4.845 7.420 4.845 7.420 5.355 4.725 5.355 4.725 4.845 4.555 4.845 4.555 5.355 2.045 5.355 2.045 4.845 ;
      LAYER mcon ;
        RECT 1.065 5.355 1.235 5.525 ;
        RECT 0.605 5.355 0.775 5.525 ;
        RECT 0.145 5.355 0.315 5.525 ;
        RECT 19.465 5.355 19.635 5.525 ;
        RECT 19.005 5.355 19.175 5.525 ;
        RECT 18.545 5.355 18.715 5.525 ;
        RECT 18.085 5.355 18.255 5.525 ;
        RECT 17.165 5.355 17.335 5.525 ;
        RECT 16.245 5.355 16.415 5.525 ;
        RECT 14.865 5.355 15.035 5.525 ;
        RECT 1.985 5.355 2.155 5.525 ;
        RECT 3.825 5.355 3.995 5.525 ;
        RECT 2.445 5.355 2.615 5.525 ;
        RECT 17.625 5.355 17.795 5.525 ;
        RECT 15.325 5.355 15.495 5.525 ;
        RECT 12.565 5.355 12.735 5.525 ;
        RECT 6.125 5.355 6.295 5.525 ;
        RECT 1.525 5.355 1.695 5.525 ;
        RECT 9.345 5.355 9.515 5.525 ;
        RECT 4.285 5.355 4.455 5.525 ;
        RECT 5.205 5.355 5.375 5.525 ;
        RECT 13.485 5.355 13.655 5.525 ;
        RECT 4.745 5.355 4.915 5.525 ;
        RECT 6.585 5.355 6.755 5.525 ;
        RECT 16.705 5.355 16.875 5.525 ;
        RECT 3.365 5.355 3.535 5.525 ;
        RECT 8.425 5.355 8.595 5.525 ;
        RECT 8.885 5.355 9.055 5.525 ;
        RECT 12.105 5.355 12.275 5.525 ;
        RECT 7.505 5.355 7.675 5.525 ;
        RECT 11.645 5.355 11.815 5.525 ;
        RECT 10.265 5.355 10.435 5.525 ;
        RECT 7.965 5.355 8.135 5.525 ;
        RECT 5.665 5.355 5.835 5.525 ;
        RECT 7.045 5.355 7.215 5.525 ;
        RECT 2.905 5.355 3.075 5.525 ;
        RECT 13.025 5.355 13.195 5.525 ;
        RECT 9.805 5.355 9.975 5.525 ;
        RECT 15.785 5.355 15.955 5.525 ;
        RECT 11.185 5.355 11.355 5.525 ;
        RECT 10.725 5.355 10.895 5.525 ;
        RECT 13.945 5.355 14.115 5.525 ;
        RECT 14.405 5.355 14.575 5.525 ;
      LAYER met1 ;
        RECT 0.000 5.200 19.780 5.680 ;
    END
  END VGND
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 -0.085 19.780 0.085 ;
        RECT 0.000 5.355 19.780 5.525 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT -0.190 1.305 19.970 4.135 ;
    END
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER li1 ;
        RECT 8.765 2.635 9.175 2.805 ;
        POLYGON 9.775 2.125 9.775 2.635 9.685 2.635 9.685 2.805 10.555 2.805 10.555 2.635 9.945 2.635 9.945 2.125 ;
        POLYGON 11.065 2.125 11.065 2.805 13.315 2.805 13.315 2.635 12.955 2.635 12.955 2.125 12.785 2.125 12.785 2.635 11.235 2.635 11.235 2.125 ;
        POLYGON 0.195 2.125 0.195 2.635 0.000 2.635 0.000 2.805 1.875 2.805 1.875 3.315 2.045 3.315 2.045 2.805 3.645 2.805 3.645 3.315 3.815 3.315 3.815 2.805 4.555 2.805 4.555 3.315 4.725 3.315 4.725 2.805 5.495 2.805 5.495 2.635 5.130 2.635 5.130 2.125 4.960 2.125 4.960 2.635 3.205 2.635 3.205 2.125 3.035 2.125 3.035 2.635 0.365 2.635 0.365 2.125 ;
        POLYGON 7.815 2.125 7.815 2.635 6.005 2.635 6.005 2.805 7.420 2.805 7.420 3.315 7.590 3.315 7.590 2.805 8.255 2.805 8.255 2.635 7.985 2.635 7.985 2.125 ;
        POLYGON 17.255 2.125 17.255 2.635 13.825 2.635 13.825 3.315 13.995 3.315 13.995 2.805 15.400 2.805 15.400 3.315 15.570 3.315 15.570 2.805 19.155 2.805 19.155 3.315 19.325 3.315 19.325 2.805 19.780 2.805 19.780 2.635 18.470 2.635 18.470 2.125 18.300 2.125 18.300 2.635 17.425 2.635 17.425 2.125 ;
      LAYER mcon ;
        RECT 15.325 2.635 15.495 2.805 ;
        RECT 13.945 2.635 14.115 2.805 ;
        RECT 12.565 2.635 12.735 2.805 ;
        RECT 11.645 2.635 11.815 2.805 ;
        RECT 11.185 2.635 11.355 2.805 ;
        RECT 3.825 2.635 3.995 2.805 ;
        RECT 16.705 2.635 16.875 2.805 ;
        RECT 5.205 2.635 5.375 2.805 ;
        RECT 6.125 2.635 6.295 2.805 ;
        RECT 14.405 2.635 14.575 2.805 ;
        RECT 1.985 2.635 2.155 2.805 ;
        RECT 4.745 2.635 4.915 2.805 ;
        RECT 17.625 2.635 17.795 2.805 ;
        RECT 13.025 2.635 13.195 2.805 ;
        RECT 10.265 2.635 10.435 2.805 ;
        RECT 19.465 2.635 19.635 2.805 ;
        RECT 18.085 2.635 18.255 2.805 ;
        RECT 15.785 2.635 15.955 2.805 ;
        RECT 12.105 2.635 12.275 2.805 ;
        RECT 16.245 2.635 16.415 2.805 ;
        RECT 17.165 2.635 17.335 2.805 ;
        RECT 2.905 2.635 3.075 2.805 ;
        RECT 0.605 2.635 0.775 2.805 ;
        RECT 0.145 2.635 0.315 2.805 ;
        RECT 19.005 2.635 19.175 2.805 ;
        RECT 7.045 2.635 7.215 2.805 ;
        RECT 2.445 2.635 2.615 2.805 ;
        RECT 1.525 2.635 1.695 2.805 ;
        RECT 1.065 2.635 1.235 2.805 ;
        RECT 4.285 2.635 4.455 2.805 ;
        RECT 6.585 2.635 6.755 2.805 ;
        RECT 18.545 2.635 18.715 2.805 ;
        RECT 7.505 2.635 7.675 2.805 ;
        RECT 8.885 2.635 9.055 2.805 ;
        RECT 14.865 2.635 15.035 2.805 ;
        RECT 3.365 2.635 3.535 2.805 ;
        RECT 7.965 2.635 8.135 2.805 ;
        RECT 9.805 2.635 9.975 2.805 ;
      LAYER met1 ;
        RECT 0.000 2.480 19.780 2.960 ;
    END
  END VPWR
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        POLYGON 17.165 0.425 17.165 0.595 17.470 0.595 17.470 1.325 17.640 1.325 17.640 0.425 ;
        RECT 18.995 0.265 19.165 2.455 ;
      LAYER mcon ;
        RECT 17.470 0.765 17.640 0.935 ;
        RECT 18.995 0.765 19.165 0.935 ;
      LAYER met1 ;
        POLYGON 17.410 0.735 17.410 0.965 17.700 0.965 17.700 0.920 18.935 0.920 18.935 0.965 19.225 0.965 19.225 0.735 18.935 0.735 18.935 0.780 17.700 0.780 17.700 0.735 ;
    END
  END Q
  PIN ERR
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 13.825 1.580 13.995 1.955 ;
        POLYGON 10.295 0.265 10.295 0.765 10.265 0.765 10.265 0.935 10.295 0.935 10.295 2.455 10.465 2.455 10.465 0.265 ;
      LAYER mcon ;
        RECT 10.295 1.785 10.465 1.955 ;
        RECT 13.825 1.785 13.995 1.955 ;
      LAYER met1 ;
        POLYGON 10.235 1.755 10.235 1.985 10.525 1.985 10.525 1.940 13.765 1.940 13.765 1.985 14.055 1.985 14.055 1.755 13.765 1.755 13.765 1.800 10.525 1.800 10.525 1.755 ;
    END
  END ERR
  OBS
      LAYER li1 ;
        RECT 0.410 0.765 0.580 1.095 ;
        RECT 15.115 0.765 15.285 1.095 ;
        RECT 15.975 0.765 16.145 1.095 ;
        RECT 2.140 0.765 2.310 1.325 ;
        RECT 2.820 0.765 2.990 1.325 ;
        RECT 18.565 1.000 18.735 1.330 ;
        RECT 12.355 1.105 12.525 1.500 ;
        RECT 0.890 1.170 1.060 1.615 ;
        RECT 9.685 0.765 9.855 1.910 ;
        RECT 0.410 1.580 0.580 1.955 ;
        RECT 1.660 1.000 1.830 1.955 ;
        RECT 6.600 0.765 6.770 1.955 ;
        RECT 7.400 0.995 7.570 1.955 ;
        RECT 8.075 1.000 8.245 1.955 ;
        RECT 15.115 1.580 15.285 1.955 ;
        RECT 16.395 1.580 16.565 1.955 ;
        RECT 1.320 0.265 1.490 2.455 ;
        POLYGON 2.480 0.265 2.480 2.455 2.650 2.455 2.650 1.955 3.470 1.955 3.470 0.995 3.300 0.995 3.300 1.785 2.650 1.785 2.650 0.265 ;
        RECT 3.640 0.265 3.810 2.455 ;
        RECT 4.160 0.265 4.330 2.455 ;
        RECT 6.185 0.265 6.355 2.455 ;
        POLYGON 12.785 0.265 12.785 1.785 11.665 1.785 11.665 1.445 11.495 1.445 11.495 2.455 11.665 2.455 11.665 1.955 12.955 1.955 12.955 0.265 ;
        RECT 14.165 0.265 14.335 2.455 ;
        RECT 14.685 0.265 14.855 2.455 ;
        RECT 15.545 0.265 15.715 2.455 ;
        POLYGON 16.735 0.265 16.735 2.455 16.905 2.455 16.905 1.955 17.685 1.955 17.685 2.455 17.855 2.455 17.855 1.785 16.905 1.785 16.905 0.265 ;
        RECT 0.195 2.985 0.365 3.315 ;
        RECT 1.395 2.985 1.565 3.315 ;
        RECT 5.665 0.265 5.835 3.315 ;
        RECT 8.425 0.265 8.595 3.315 ;
        RECT 17.310 2.985 17.480 3.315 ;
        RECT 18.510 2.985 18.680 3.315 ;
        RECT 8.855 3.485 9.025 3.860 ;
        RECT 9.685 3.485 9.855 3.860 ;
        RECT 3.860 3.825 4.030 4.270 ;
        RECT 15.615 3.485 15.785 4.270 ;
        RECT 4.340 3.940 4.510 4.335 ;
        RECT 9.345 0.265 9.515 4.335 ;
        RECT 16.095 3.940 16.265 4.335 ;
        RECT 0.410 4.110 0.580 4.440 ;
        RECT 1.180 3.825 1.350 4.440 ;
        POLYGON 2.140 3.485 2.140 4.165 1.830 4.165 1.830 4.110 1.660 4.110 1.660 4.440 1.830 4.440 1.830 4.335 2.140 4.335 2.140 4.440 2.310 4.440 2.310 3.485 ;
        RECT 18.295 4.110 18.465 4.440 ;
        RECT 18.940 3.485 19.110 4.440 ;
        RECT 3.215 4.345 3.385 4.675 ;
        POLYGON 11.405 3.145 11.405 4.675 11.575 4.675 11.575 3.315 12.315 3.315 12.315 3.860 12.485 3.860 12.485 3.145 ;
        RECT 11.835 3.530 12.005 4.675 ;
        RECT 14.040 3.530 14.210 4.675 ;
        RECT 15.060 3.485 15.230 4.675 ;
        RECT 0.195 4.845 0.365 5.175 ;
        POLYGON 0.625 2.985 0.625 3.315 0.840 3.315 0.840 4.845 0.625 4.845 0.625 5.175 1.010 5.175 1.010 2.985 ;
        RECT 1.395 4.845 1.565 5.175 ;
        RECT 2.355 4.845 2.525 5.175 ;
        POLYGON 2.785 2.985 2.785 5.175 3.045 5.175 3.045 4.845 2.955 4.845 2.955 3.655 6.095 3.655 6.095 3.860 6.265 3.860 6.265 3.485 2.955 3.485 2.955 3.315 3.045 3.315 3.045 2.985 ;
        RECT 3.645 4.845 3.815 5.175 ;
        POLYGON 6.310 2.985 6.310 3.315 6.435 3.315 6.435 4.845 6.310 4.845 6.310 5.175 6.605 5.175 6.605 2.985 ;
        POLYGON 6.775 2.985 6.775 5.175 7.000 5.175 7.000 4.845 6.945 4.845 6.945 4.675 10.335 4.675 10.335 3.530 10.165 3.530 10.165 4.505 6.945 4.505 6.945 3.315 7.000 3.315 7.000 2.985 ;
        POLYGON 8.180 4.845 8.180 5.175 8.350 5.175 8.350 5.015 10.055 5.015 10.055 4.845 ;
        POLYGON 10.725 0.765 10.725 2.985 10.380 2.985 10.380 3.315 10.725 3.315 10.725 4.845 10.380 4.845 10.380 5.175 10.895 5.175 10.895 0.765 ;
        POLYGON 13.485 0.265 13.485 4.845 12.530 4.845 12.530 5.175 13.655 5.175 13.655 0.265 ;
        POLYGON 14.255 2.985 14.255 3.315 14.380 3.315 14.380 4.845 14.255 4.845 14.255 5.175 14.550 5.175 14.550 2.985 ;
        POLYGON 14.720 2.985 14.720 5.175 14.945 5.175 14.945 4.845 14.890 4.845 14.890 3.315 14.945 3.315 14.945 2.985 ;
        POLYGON 15.400 4.505 15.400 5.175 15.570 5.175 15.570 4.675 16.790 4.675 16.790 5.175 16.960 5.175 16.960 4.505 ;
        RECT 17.310 4.845 17.480 5.175 ;
        POLYGON 17.740 2.985 17.740 3.315 17.865 3.315 17.865 4.845 17.740 4.845 17.740 5.175 18.035 5.175 18.035 2.985 ;
        RECT 18.510 4.845 18.680 5.175 ;
      LAYER mcon ;
        RECT 8.425 0.425 8.595 0.595 ;
        RECT 0.410 0.765 0.580 0.935 ;
        RECT 2.140 0.765 2.310 0.935 ;
        RECT 2.820 0.765 2.990 0.935 ;
        RECT 4.160 0.765 4.330 0.935 ;
        RECT 6.185 0.765 6.355 0.935 ;
        RECT 9.685 0.765 9.855 0.935 ;
        RECT 10.725 0.765 10.895 0.935 ;
        RECT 14.165 0.765 14.335 0.935 ;
        RECT 15.115 0.765 15.285 0.935 ;
        RECT 15.975 0.765 16.145 0.935 ;
        RECT 1.320 1.105 1.490 1.275 ;
        RECT 12.355 1.105 12.525 1.275 ;
        RECT 12.785 1.105 12.955 1.275 ;
        RECT 14.685 1.105 14.855 1.275 ;
        RECT 15.545 1.105 15.715 1.275 ;
        RECT 18.565 1.105 18.735 1.275 ;
        RECT 0.890 1.445 1.060 1.615 ;
        RECT 11.495 1.445 11.665 1.615 ;
        RECT 0.410 1.785 0.580 1.955 ;
        RECT 1.660 1.785 1.830 1.955 ;
        RECT 3.640 1.785 3.810 1.955 ;
        RECT 6.600 1.785 6.770 1.955 ;
        RECT 7.400 1.785 7.570 1.955 ;
        RECT 8.075 1.785 8.245 1.955 ;
        RECT 15.115 1.785 15.285 1.955 ;
        RECT 16.395 1.785 16.565 1.955 ;
        RECT 5.665 2.125 5.835 2.295 ;
        RECT 0.195 3.145 0.365 3.315 ;
        RECT 1.395 3.145 1.565 3.315 ;
        RECT 5.665 3.145 5.835 3.315 ;
        RECT 8.425 3.145 8.595 3.315 ;
        RECT 17.310 3.145 17.480 3.315 ;
        RECT 18.510 3.145 18.680 3.315 ;
        RECT 2.140 3.485 2.310 3.655 ;
        RECT 6.095 3.485 6.265 3.655 ;
        RECT 8.855 3.485 9.025 3.655 ;
        RECT 9.685 3.485 9.855 3.655 ;
        RECT 14.380 3.485 14.550 3.655 ;
        RECT 15.060 3.485 15.230 3.655 ;
        RECT 15.615 3.485 15.785 3.655 ;
        RECT 18.940 3.485 19.110 3.655 ;
        RECT 1.180 3.825 1.350 3.995 ;
        RECT 3.860 3.825 4.030 3.995 ;
        RECT 6.775 3.825 6.945 3.995 ;
        RECT 0.410 4.165 0.580 4.335 ;
        RECT 4.340 4.165 4.510 4.335 ;
        RECT 9.345 4.165 9.515 4.335 ;
        RECT 16.095 4.165 16.265 4.335 ;
        RECT 18.295 4.165 18.465 4.335 ;
        RECT 0.840 4.505 1.010 4.675 ;
        RECT 2.785 4.505 2.955 4.675 ;
        RECT 3.215 4.505 3.385 4.675 ;
        RECT 6.435 4.505 6.605 4.675 ;
        RECT 11.405 4.505 11.575 4.675 ;
        RECT 11.835 4.505 12.005 4.675 ;
        RECT 14.040 4.505 14.210 4.675 ;
        RECT 14.720 4.505 14.890 4.675 ;
        RECT 17.865 4.505 18.035 4.675 ;
        RECT 0.195 4.845 0.365 5.015 ;
        RECT 1.395 4.845 1.565 5.015 ;
        RECT 2.355 4.845 2.525 5.015 ;
        RECT 3.645 4.845 3.815 5.015 ;
        RECT 9.885 4.845 10.055 5.015 ;
        RECT 13.485 4.845 13.655 5.015 ;
        RECT 17.310 4.845 17.480 5.015 ;
        RECT 18.510 4.845 18.680 5.015 ;
      LAYER met1 ;
        POLYGON 2.760 0.735 2.760 0.965 3.050 0.965 3.050 0.920 4.100 0.920 4.100 0.965 4.390 0.965 4.390 0.735 4.100 0.735 4.100 0.780 3.050 0.780 3.050 0.735 ;
        POLYGON 6.125 0.735 6.125 0.965 6.415 0.965 6.415 0.920 9.625 0.920 9.625 0.965 9.915 0.965 9.915 0.735 9.625 0.735 9.625 0.780 6.415 0.780 6.415 0.735 ;
        POLYGON 10.665 0.735 10.665 0.965 10.955 0.965 10.955 0.920 14.105 0.920 14.105 0.965 14.395 0.965 14.395 0.735 14.105 0.735 14.105 0.780 10.955 0.780 10.955 0.735 ;
        POLYGON 8.365 0.395 8.365 0.440 0.350 0.440 0.350 0.580 0.380 0.580 0.380 0.735 0.350 0.735 0.350 0.965 0.640 0.965 0.640 0.735 0.610 0.735 0.610 0.580 2.110 0.580 2.110 0.735 2.080 0.735 2.080 0.965 2.370 0.965 2.370 0.735 2.340 0.735 2.340 0.580 8.365 0.580 8.365 0.625 8.655 0.625 8.655 0.580 15.085 0.580 15.085 0.735 15.055 0.735 15.055 0.965 15.345 0.965 15.345 0.735 15.315 0.735 15.315 0.580 15.945 0.580 15.945 0.735 15.915 0.735 15.915 0.965 16.205 0.965 16.205 0.735 16.175 0.735 16.175 0.580 16.205 0.580 16.205 0.440 8.655 0.440 8.655 0.395 ;
        POLYGON 1.260 1.075 1.260 1.305 1.550 1.305 1.550 1.260 12.295 1.260 12.295 1.305 12.585 1.305 12.585 1.075 12.295 1.075 12.295 1.120 1.550 1.120 1.550 1.075 ;
        POLYGON 12.725 1.075 12.725 1.305 13.015 1.305 13.015 1.260 14.625 1.260 14.625 1.305 14.915 1.305 14.915 1.075 14.625 1.075 14.625 1.120 13.015 1.120 13.015 1.075 ;
        POLYGON 15.485 1.075 15.485 1.305 15.775 1.305 15.775 1.260 18.505 1.260 18.505 1.305 18.795 1.305 18.795 1.075 18.505 1.075 18.505 1.120 15.775 1.120 15.775 1.075 ;
        POLYGON 0.830 1.415 0.830 1.645 1.120 1.645 1.120 1.600 11.435 1.600 11.435 1.645 11.725 1.645 11.725 1.415 11.435 1.415 11.435 1.460 1.120 1.460 1.120 1.415 ;
        POLYGON 3.580 1.755 3.580 1.985 3.870 1.985 3.870 1.940 6.540 1.940 6.540 1.985 6.830 1.985 6.830 1.940 7.340 1.940 7.340 1.985 7.630 1.985 7.630 1.755 7.340 1.755 7.340 1.800 6.830 1.800 6.830 1.755 6.540 1.755 6.540 1.800 3.870 1.800 3.870 1.755 ;
        POLYGON 0.350 1.755 0.350 1.985 0.380 1.985 0.380 2.140 0.350 2.140 0.350 2.280 5.605 2.280 5.605 2.325 5.895 2.325 5.895 2.280 16.625 2.280 16.625 2.140 16.595 2.140 16.595 1.985 16.625 1.985 16.625 1.755 16.335 1.755 16.335 1.985 16.365 1.985 16.365 2.140 15.315 2.140 15.315 1.985 15.345 1.985 15.345 1.755 15.055 1.755 15.055 1.985 15.085 1.985 15.085 2.140 8.275 2.140 8.275 1.985 8.305 1.985 8.305 1.755 8.015 1.755 8.015 1.985 8.045 1.985 8.045 2.140 5.895 2.140 5.895 2.095 5.605 2.095 5.605 2.140 1.860 2.140 1.860 1.985 1.890 1.985 1.890 1.755 1.600 1.755 1.600 1.985 1.630 1.985 1.630 2.140 0.610 2.140 0.610 1.985 0.640 1.985 0.640 1.755 ;
        POLYGON 0.135 3.115 0.135 3.345 0.425 3.345 0.425 3.300 1.335 3.300 1.335 3.345 1.625 3.345 1.625 3.115 1.335 3.115 1.335 3.160 0.425 3.160 0.425 3.115 ;
        POLYGON 17.250 3.115 17.250 3.345 17.540 3.345 17.540 3.300 18.450 3.300 18.450 3.345 18.740 3.345 18.740 3.115 18.450 3.115 18.450 3.160 17.540 3.160 17.540 3.115 ;
        POLYGON 5.605 3.115 5.605 3.160 2.080 3.160 2.080 3.300 2.110 3.300 2.110 3.455 2.080 3.455 2.080 3.685 2.370 3.685 2.370 3.455 2.340 3.455 2.340 3.300 5.605 3.300 5.605 3.345 5.895 3.345 5.895 3.115 ;
        POLYGON 6.035 3.455 6.035 3.685 6.325 3.685 6.325 3.640 8.795 3.640 8.795 3.685 9.085 3.685 9.085 3.455 8.795 3.455 8.795 3.500 6.325 3.500 6.325 3.455 ;
        POLYGON 9.625 3.455 9.625 3.685 9.915 3.685 9.915 3.640 14.320 3.640 14.320 3.685 14.610 3.685 14.610 3.640 15.000 3.640 15.000 3.685 15.290 3.685 15.290 3.455 15.000 3.455 15.000 3.500 14.610 3.500 14.610 3.455 14.320 3.455 14.320 3.500 9.915 3.500 9.915 3.455 ;
        POLYGON 8.365 3.115 8.365 3.345 8.655 3.345 8.655 3.300 15.585 3.300 15.585 3.455 15.555 3.455 15.555 3.685 15.845 3.685 15.845 3.640 18.880 3.640 18.880 3.685 19.170 3.685 19.170 3.455 18.880 3.455 18.880 3.500 15.845 3.500 15.845 3.455 15.815 3.455 15.815 3.300 15.845 3.300 15.845 3.160 8.655 3.160 8.655 3.115 ;
        POLYGON 1.120 3.795 1.120 4.025 1.410 4.025 1.410 3.980 3.800 3.980 3.800 4.025 4.090 4.025 4.090 3.980 6.715 3.980 6.715 4.025 7.005 4.025 7.005 3.795 6.715 3.795 6.715 3.840 4.090 3.840 4.090 3.795 3.800 3.795 3.800 3.840 1.410 3.840 1.410 3.795 ;
        POLYGON 0.350 4.135 0.350 4.365 0.640 4.365 0.640 4.320 4.280 4.320 4.280 4.365 4.570 4.365 4.570 4.320 9.285 4.320 9.285 4.365 9.575 4.365 9.575 4.320 16.035 4.320 16.035 4.365 16.325 4.365 16.325 4.320 18.235 4.320 18.235 4.365 18.525 4.365 18.525 4.135 18.235 4.135 18.235 4.180 16.325 4.180 16.325 4.135 16.035 4.135 16.035 4.180 9.575 4.180 9.575 4.135 9.285 4.135 9.285 4.180 4.570 4.180 4.570 4.135 4.280 4.135 4.280 4.180 0.640 4.180 0.640 4.135 ;
        POLYGON 0.780 4.475 0.780 4.705 1.070 4.705 1.070 4.660 2.725 4.660 2.725 4.705 3.015 4.705 3.015 4.475 2.725 4.475 2.725 4.520 1.070 4.520 1.070 4.475 ;
        POLYGON 3.155 4.475 3.155 4.705 3.445 4.705 3.445 4.660 6.375 4.660 6.375 4.705 6.665 4.705 6.665 4.660 11.345 4.660 11.345 4.705 11.635 4.705 11.635 4.475 11.345 4.475 11.345 4.520 6.665 4.520 6.665 4.475 6.375 4.475 6.375 4.520 3.445 4.520 3.445 4.475 ;
        POLYGON 11.775 4.475 11.775 4.705 12.065 4.705 12.065 4.660 13.980 4.660 13.980 4.705 14.270 4.705 14.270 4.660 14.660 4.660 14.660 4.705 14.950 4.705 14.950 4.660 17.805 4.660 17.805 4.705 18.095 4.705 18.095 4.475 17.805 4.475 17.805 4.520 14.950 4.520 14.950 4.475 14.660 4.475 14.660 4.520 14.270 4.520 14.270 4.475 13.980 4.475 13.980 4.520 12.065 4.520 12.065 4.475 ;
        POLYGON 0.135 4.815 0.135 5.045 0.425 5.045 0.425 5.000 1.335 5.000 1.335 5.045 1.625 5.045 1.625 4.815 1.335 4.815 1.335 4.860 0.425 4.860 0.425 4.815 ;
        POLYGON 2.295 4.815 2.295 5.045 2.585 5.045 2.585 5.000 3.585 5.000 3.585 5.045 3.875 5.045 3.875 4.815 3.585 4.815 3.585 4.860 2.585 4.860 2.585 4.815 ;
        POLYGON 9.825 4.815 9.825 5.045 10.115 5.045 10.115 5.000 13.425 5.000 13.425 5.045 13.715 5.045 13.715 4.815 13.425 4.815 13.425 4.860 10.115 4.860 10.115 4.815 ;
        POLYGON 17.250 4.815 17.250 5.045 17.540 5.045 17.540 5.000 18.450 5.000 18.450 5.045 18.740 5.045 18.740 4.815 18.450 4.815 18.450 4.860 17.540 4.860 17.540 4.815 ;
  END
END ub_tms_1

END LIBRARY
