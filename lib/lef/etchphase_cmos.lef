VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
# etchphase CMOS interface cells (if_sync, if_sense, cmos_icg, cmos_clkmux2) for IHP SG13G2.
# Written by flow/liberty/make_lib.py from the LEF of `etchphase cell`; do not edit.
# SITE CoreSite is the kit's (sg13g2_stdcell.lef): read that LEF first.
MACRO if_sync
    CLASS CORE  ;
    FOREIGN if_sync 0.000 0.000 ;
    ORIGIN 0.000 0.000 ;
    SIZE 13.440 BY 3.780 ;
    SYMMETRY X Y ;
    SITE CoreSite ;
    PIN VSS
        DIRECTION INOUT ;
        USE GROUND ;
        SHAPE ABUTMENT ;
        PORT
            LAYER Metal1 ;
                RECT 0.000 -0.220 13.440 0.220 ;
        END
    END VSS
    PIN VDD
        DIRECTION INOUT ;
        USE POWER ;
        SHAPE ABUTMENT ;
        PORT
            LAYER Metal1 ;
                RECT 0.000 3.560 13.440 4.000 ;
        END
    END VDD
    PIN D
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal2 ;
                RECT 8.975 0.590 9.265 0.790 ;
                RECT 8.975 1.800 9.265 2.000 ;
                RECT 9.020 0.590 9.220 2.000 ;
                RECT 10.895 2.635 11.185 2.835 ;
                RECT 10.895 1.800 11.185 2.000 ;
                RECT 10.940 1.800 11.140 2.835 ;
        END
    END D
    PIN PC
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal2 ;
                RECT 2.255 2.635 2.545 2.835 ;
                RECT 2.255 1.800 2.545 2.000 ;
                RECT 2.300 1.800 2.500 2.835 ;
                RECT 4.175 0.590 4.465 0.790 ;
                RECT 4.175 1.800 4.465 2.000 ;
                RECT 4.220 0.590 4.420 2.000 ;
                RECT 6.095 2.635 6.385 2.835 ;
                RECT 6.095 1.800 6.385 2.000 ;
                RECT 6.140 1.800 6.340 2.835 ;
        END
    END PC
    PIN Y
        DIRECTION OUTPUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal2 ;
                RECT 3.215 0.590 3.505 0.790 ;
                RECT 3.215 2.635 3.505 2.835 ;
                RECT 3.260 0.590 3.460 2.835 ;
        END
    END Y
    PIN Y_N
        DIRECTION OUTPUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal2 ;
                RECT 5.135 0.590 5.425 0.790 ;
                RECT 5.135 2.635 5.425 2.835 ;
                RECT 5.180 0.590 5.380 2.835 ;
        END
    END Y_N
    OBS
        LAYER Metal1 ;
            RECT 0.400 0.425 0.560 0.820 ;
            RECT 0.335 0.585 0.625 0.795 ;
            RECT 1.360 0.560 1.520 0.820 ;
            RECT 1.360 0.000 1.520 0.820 ;
            RECT 2.320 0.560 2.480 0.820 ;
            RECT 2.320 0.000 2.480 0.820 ;
            RECT 3.280 0.425 3.440 0.820 ;
            RECT 3.215 0.585 3.505 0.795 ;
            RECT 4.240 0.425 4.400 0.820 ;
            RECT 4.175 0.585 4.465 0.795 ;
            RECT 5.200 0.425 5.360 0.820 ;
            RECT 5.135 0.585 5.425 0.795 ;
            RECT 6.160 0.560 6.320 0.820 ;
            RECT 6.160 0.000 6.320 0.820 ;
            RECT 7.120 0.425 7.280 0.820 ;
            RECT 7.055 0.585 7.345 0.795 ;
            RECT 8.080 0.560 8.240 0.820 ;
            RECT 8.080 0.000 8.240 0.820 ;
            RECT 9.040 0.425 9.200 0.820 ;
            RECT 8.975 0.585 9.265 0.795 ;
            RECT 10.000 0.425 10.160 0.820 ;
            RECT 9.935 0.585 10.225 0.795 ;
            RECT 11.920 0.560 12.080 0.820 ;
            RECT 11.920 0.000 12.080 0.820 ;
            RECT 12.880 0.425 13.040 0.820 ;
            RECT 12.815 0.585 13.105 0.795 ;
            RECT 0.400 2.605 0.560 3.205 ;
            RECT 0.335 2.630 0.625 2.840 ;
            RECT 1.360 2.605 1.520 3.205 ;
            RECT 1.360 2.605 1.520 3.780 ;
            RECT 2.320 2.605 2.480 3.205 ;
            RECT 2.255 2.630 2.545 2.840 ;
            RECT 3.280 2.605 3.440 3.205 ;
            RECT 3.215 2.630 3.505 2.840 ;
            RECT 5.200 2.605 5.360 3.205 ;
            RECT 5.135 2.630 5.425 2.840 ;
            RECT 6.160 2.605 6.320 3.205 ;
            RECT 6.095 2.630 6.385 2.840 ;
            RECT 7.120 2.605 7.280 3.205 ;
            RECT 7.055 2.630 7.345 2.840 ;
            RECT 8.080 2.605 8.240 3.205 ;
            RECT 8.080 2.605 8.240 3.780 ;
            RECT 10.000 2.605 10.160 3.205 ;
            RECT 9.935 2.630 10.225 2.840 ;
            RECT 10.960 2.605 11.120 3.205 ;
            RECT 10.895 2.630 11.185 2.840 ;
            RECT 11.920 2.605 12.080 3.205 ;
            RECT 11.920 2.605 12.080 3.780 ;
            RECT 12.880 2.605 13.040 3.205 ;
            RECT 12.815 2.630 13.105 2.840 ;
            RECT 8.975 1.795 11.185 2.005 ;
            RECT 7.055 2.185 12.625 2.395 ;
            RECT 10.415 1.405 13.105 1.615 ;
            RECT 2.255 1.795 7.825 2.005 ;
            RECT 0.335 1.015 11.665 1.225 ;
            RECT 0.815 1.405 10.225 1.615 ;
        LAYER Metal2 ;
            RECT 0.335 0.590 0.625 0.790 ;
            RECT 0.335 2.635 0.625 2.835 ;
            RECT 0.335 1.020 0.625 1.220 ;
            RECT 0.380 0.590 0.580 2.835 ;
            RECT 7.055 0.590 7.345 0.790 ;
            RECT 7.055 2.635 7.345 2.835 ;
            RECT 7.055 2.190 7.345 2.390 ;
            RECT 7.100 0.590 7.300 2.835 ;
            RECT 9.935 0.590 10.225 0.790 ;
            RECT 9.935 2.635 10.225 2.835 ;
            RECT 9.935 1.410 10.225 1.610 ;
            RECT 9.980 0.590 10.180 2.835 ;
            RECT 12.815 0.590 13.105 0.790 ;
            RECT 12.815 2.635 13.105 2.835 ;
            RECT 12.815 1.410 13.105 1.610 ;
            RECT 12.860 0.590 13.060 2.835 ;
    END
END if_sync
MACRO if_sense
    CLASS CORE  ;
    FOREIGN if_sense 0.000 0.000 ;
    ORIGIN 0.000 0.000 ;
    SIZE 9.600 BY 3.780 ;
    SYMMETRY X Y ;
    SITE CoreSite ;
    PIN VSS
        DIRECTION INOUT ;
        USE GROUND ;
        SHAPE ABUTMENT ;
        PORT
            LAYER Metal1 ;
                RECT 0.000 -0.220 9.600 0.220 ;
        END
    END VSS
    PIN VDD
        DIRECTION INOUT ;
        USE POWER ;
        SHAPE ABUTMENT ;
        PORT
            LAYER Metal1 ;
                RECT 0.000 3.560 9.600 4.000 ;
        END
    END VDD
    PIN A
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal1 ;
                RECT 0.745 1.405 1.175 1.615 ;
        END
    END A
    PIN A_N
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal1 ;
                RECT 3.625 1.795 4.055 2.005 ;
        END
    END A_N
    PIN EN
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal1 ;
                RECT 1.775 1.405 3.025 1.615 ;
        END
    END EN
    PIN Q
        DIRECTION OUTPUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal2 ;
                RECT 5.135 0.590 5.425 0.790 ;
                RECT 5.135 1.800 5.425 2.000 ;
                RECT 5.180 0.590 5.380 2.000 ;
                RECT 6.095 2.635 6.385 2.835 ;
                RECT 6.095 1.800 6.385 2.000 ;
                RECT 6.140 1.800 6.340 2.835 ;
        END
    END Q
    OBS
        LAYER Metal1 ;
            RECT 0.400 0.425 0.560 0.820 ;
            RECT 0.335 0.585 0.625 0.795 ;
            RECT 2.320 0.560 2.480 0.820 ;
            RECT 2.320 0.000 2.480 0.820 ;
            RECT 4.240 0.425 4.400 0.820 ;
            RECT 4.175 0.585 4.465 0.795 ;
            RECT 5.200 0.425 5.360 0.820 ;
            RECT 5.135 0.585 5.425 0.795 ;
            RECT 7.120 0.560 7.280 0.820 ;
            RECT 7.120 0.000 7.280 0.820 ;
            RECT 9.040 0.425 9.200 0.820 ;
            RECT 8.975 0.585 9.265 0.795 ;
            RECT 0.400 2.605 0.560 3.205 ;
            RECT 0.400 2.605 0.560 3.780 ;
            RECT 1.360 2.605 1.520 3.205 ;
            RECT 1.295 2.630 1.585 2.840 ;
            RECT 2.320 2.605 2.480 3.205 ;
            RECT 2.320 2.605 2.480 3.780 ;
            RECT 3.280 2.605 3.440 3.205 ;
            RECT 3.215 2.630 3.505 2.840 ;
            RECT 4.240 2.605 4.400 3.205 ;
            RECT 4.240 2.605 4.400 3.780 ;
            RECT 5.200 2.605 5.360 3.205 ;
            RECT 5.200 2.605 5.360 3.780 ;
            RECT 6.160 2.605 6.320 3.205 ;
            RECT 6.095 2.630 6.385 2.840 ;
            RECT 7.120 2.605 7.280 3.205 ;
            RECT 7.120 2.605 7.280 3.780 ;
            RECT 8.080 2.605 8.240 3.205 ;
            RECT 8.015 2.630 8.305 2.840 ;
            RECT 9.040 2.605 9.200 3.205 ;
            RECT 9.040 2.605 9.200 3.780 ;
            RECT 5.135 1.795 7.825 2.005 ;
            RECT 6.575 1.015 9.265 1.225 ;
            RECT 3.215 1.405 8.785 1.615 ;
            RECT 0.335 1.015 5.905 1.225 ;
        LAYER Metal2 ;
            RECT 0.335 0.590 0.625 0.790 ;
            RECT 0.335 1.020 0.625 1.220 ;
            RECT 0.380 0.590 0.580 1.220 ;
            RECT 1.295 2.635 1.585 2.835 ;
            RECT 1.295 1.020 1.585 1.220 ;
            RECT 1.340 1.020 1.540 2.835 ;
            RECT 3.215 2.635 3.505 2.835 ;
            RECT 3.215 1.410 3.505 1.610 ;
            RECT 3.260 1.410 3.460 2.835 ;
            RECT 4.175 0.590 4.465 0.790 ;
            RECT 4.175 1.410 4.465 1.610 ;
            RECT 4.220 0.590 4.420 1.610 ;
            RECT 8.015 2.635 8.305 2.835 ;
            RECT 8.015 1.020 8.305 1.220 ;
            RECT 8.060 1.020 8.260 2.835 ;
            RECT 8.975 0.590 9.265 0.790 ;
            RECT 8.975 1.020 9.265 1.220 ;
            RECT 9.020 0.590 9.220 1.220 ;
    END
END if_sense
MACRO cmos_icg
    CLASS CORE  ;
    FOREIGN cmos_icg 0.000 0.000 ;
    ORIGIN 0.000 0.000 ;
    SIZE 9.600 BY 3.780 ;
    SYMMETRY X Y ;
    SITE CoreSite ;
    PIN VSS
        DIRECTION INOUT ;
        USE GROUND ;
        SHAPE ABUTMENT ;
        PORT
            LAYER Metal1 ;
                RECT 0.000 -0.220 9.600 0.220 ;
        END
    END VSS
    PIN VDD
        DIRECTION INOUT ;
        USE POWER ;
        SHAPE ABUTMENT ;
        PORT
            LAYER Metal1 ;
                RECT 0.000 3.560 9.600 4.000 ;
        END
    END VDD
    PIN CLK
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal1 ;
                RECT 2.735 2.185 5.905 2.395 ;
        END
    END CLK
    PIN GATE
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal2 ;
                RECT 2.255 2.635 2.545 2.835 ;
                RECT 2.255 1.800 2.545 2.000 ;
                RECT 2.300 1.800 2.500 2.835 ;
                RECT 4.175 0.590 4.465 0.790 ;
                RECT 4.175 1.800 4.465 2.000 ;
                RECT 4.220 0.590 4.420 2.000 ;
        END
    END GATE
    PIN GCLK
        DIRECTION OUTPUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal2 ;
                RECT 8.015 0.590 8.305 0.790 ;
                RECT 8.015 1.005 8.305 1.205 ;
                RECT 8.060 0.590 8.260 1.205 ;
                RECT 8.975 2.635 9.265 2.835 ;
                RECT 8.975 1.005 9.265 1.205 ;
                RECT 9.020 1.005 9.220 2.835 ;
        END
    END GCLK
    OBS
        LAYER Metal1 ;
            RECT 0.400 0.425 0.560 0.820 ;
            RECT 0.335 0.585 0.625 0.795 ;
            RECT 1.360 0.560 1.520 0.820 ;
            RECT 1.360 0.000 1.520 0.820 ;
            RECT 3.280 0.425 3.440 0.820 ;
            RECT 3.215 0.585 3.505 0.795 ;
            RECT 4.240 0.425 4.400 0.820 ;
            RECT 4.175 0.585 4.465 0.795 ;
            RECT 5.200 0.560 5.360 0.820 ;
            RECT 5.200 0.000 5.360 0.820 ;
            RECT 6.160 0.425 6.320 0.820 ;
            RECT 6.095 0.585 6.385 0.795 ;
            RECT 7.120 0.560 7.280 0.820 ;
            RECT 7.120 0.000 7.280 0.820 ;
            RECT 8.080 0.425 8.240 0.820 ;
            RECT 8.015 0.585 8.305 0.795 ;
            RECT 9.040 0.560 9.200 0.820 ;
            RECT 9.040 0.000 9.200 0.820 ;
            RECT 0.400 2.605 0.560 3.205 ;
            RECT 0.335 2.630 0.625 2.840 ;
            RECT 1.360 2.605 1.520 3.205 ;
            RECT 1.360 2.605 1.520 3.780 ;
            RECT 2.320 2.605 2.480 3.205 ;
            RECT 2.255 2.630 2.545 2.840 ;
            RECT 3.280 2.605 3.440 3.205 ;
            RECT 3.215 2.630 3.505 2.840 ;
            RECT 5.200 2.605 5.360 3.205 ;
            RECT 5.200 2.605 5.360 3.780 ;
            RECT 6.160 2.605 6.320 3.205 ;
            RECT 6.095 2.630 6.385 2.840 ;
            RECT 7.120 2.605 7.280 3.205 ;
            RECT 7.120 2.605 7.280 3.780 ;
            RECT 9.040 2.605 9.200 3.205 ;
            RECT 8.975 2.630 9.265 2.840 ;
            RECT 3.695 1.405 8.785 1.615 ;
            RECT 2.255 1.795 4.465 2.005 ;
            RECT 8.015 1.000 9.265 1.210 ;
            RECT 0.335 1.015 7.825 1.225 ;
            RECT 0.815 1.405 3.505 1.615 ;
        LAYER Metal2 ;
            RECT 0.335 0.590 0.625 0.790 ;
            RECT 0.335 2.635 0.625 2.835 ;
            RECT 0.335 1.020 0.625 1.220 ;
            RECT 0.380 0.590 0.580 2.835 ;
            RECT 3.215 0.590 3.505 0.790 ;
            RECT 3.215 2.635 3.505 2.835 ;
            RECT 3.215 1.410 3.505 1.610 ;
            RECT 3.260 0.590 3.460 2.835 ;
            RECT 6.095 0.590 6.385 0.790 ;
            RECT 6.095 2.635 6.385 2.835 ;
            RECT 6.095 1.410 6.385 1.610 ;
            RECT 6.140 0.590 6.340 2.835 ;
    END
END cmos_icg
MACRO cmos_clkmux2
    CLASS CORE  ;
    FOREIGN cmos_clkmux2 0.000 0.000 ;
    ORIGIN 0.000 0.000 ;
    SIZE 16.320 BY 3.780 ;
    SYMMETRY X Y ;
    SITE CoreSite ;
    PIN VSS
        DIRECTION INOUT ;
        USE GROUND ;
        SHAPE ABUTMENT ;
        PORT
            LAYER Metal1 ;
                RECT 0.000 -0.220 16.320 0.220 ;
        END
    END VSS
    PIN VDD
        DIRECTION INOUT ;
        USE POWER ;
        SHAPE ABUTMENT ;
        PORT
            LAYER Metal1 ;
                RECT 0.000 3.560 16.320 4.000 ;
        END
    END VDD
    PIN A0
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal1 ;
                RECT 8.495 1.405 10.705 1.615 ;
        END
    END A0
    PIN A1
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal1 ;
                RECT 7.535 2.185 12.625 2.395 ;
        END
    END A1
    PIN S
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal2 ;
                RECT 2.255 2.635 2.545 2.835 ;
                RECT 2.255 2.190 2.545 2.390 ;
                RECT 2.300 2.190 2.500 2.835 ;
                RECT 4.175 0.590 4.465 0.790 ;
                RECT 4.175 2.190 4.465 2.390 ;
                RECT 4.220 0.590 4.420 2.390 ;
        END
    END S
    PIN X
        DIRECTION OUTPUT ;
        USE SIGNAL ;
        PORT
            LAYER Metal2 ;
                RECT 14.735 2.635 15.025 2.835 ;
                RECT 14.735 1.005 15.025 1.205 ;
                RECT 14.780 1.005 14.980 2.835 ;
                RECT 15.695 0.590 15.985 0.790 ;
                RECT 15.695 1.005 15.985 1.205 ;
                RECT 15.740 0.590 15.940 1.205 ;
        END
    END X
    OBS
        LAYER Metal1 ;
            RECT 0.400 0.425 0.560 0.820 ;
            RECT 0.335 0.585 0.625 0.795 ;
            RECT 1.360 0.560 1.520 0.820 ;
            RECT 1.360 0.000 1.520 0.820 ;
            RECT 3.280 0.425 3.440 0.820 ;
            RECT 3.215 0.585 3.505 0.795 ;
            RECT 4.240 0.425 4.400 0.820 ;
            RECT 4.175 0.585 4.465 0.795 ;
            RECT 5.200 0.560 5.360 0.820 ;
            RECT 5.200 0.000 5.360 0.820 ;
            RECT 6.160 0.425 6.320 0.820 ;
            RECT 6.095 0.585 6.385 0.795 ;
            RECT 7.120 0.560 7.280 0.820 ;
            RECT 7.120 0.000 7.280 0.820 ;
            RECT 8.080 0.425 8.240 0.820 ;
            RECT 8.015 0.585 8.305 0.795 ;
            RECT 9.040 0.560 9.200 0.820 ;
            RECT 9.040 0.000 9.200 0.820 ;
            RECT 10.960 0.425 11.120 0.820 ;
            RECT 10.895 0.585 11.185 0.795 ;
            RECT 11.920 0.425 12.080 0.820 ;
            RECT 11.855 0.585 12.145 0.795 ;
            RECT 13.840 0.560 14.000 0.820 ;
            RECT 13.840 0.000 14.000 0.820 ;
            RECT 15.760 0.425 15.920 0.820 ;
            RECT 15.695 0.585 15.985 0.795 ;
            RECT 0.400 2.605 0.560 3.205 ;
            RECT 0.335 2.630 0.625 2.840 ;
            RECT 1.360 2.605 1.520 3.205 ;
            RECT 1.360 2.605 1.520 3.780 ;
            RECT 2.320 2.605 2.480 3.205 ;
            RECT 2.255 2.630 2.545 2.840 ;
            RECT 3.280 2.605 3.440 3.205 ;
            RECT 3.215 2.630 3.505 2.840 ;
            RECT 5.200 2.605 5.360 3.205 ;
            RECT 5.200 2.605 5.360 3.780 ;
            RECT 6.160 2.605 6.320 3.205 ;
            RECT 6.095 2.630 6.385 2.840 ;
            RECT 7.120 2.605 7.280 3.205 ;
            RECT 7.055 2.630 7.345 2.840 ;
            RECT 9.040 2.605 9.200 3.205 ;
            RECT 9.040 2.605 9.200 3.780 ;
            RECT 10.000 2.605 10.160 3.205 ;
            RECT 9.935 2.630 10.225 2.840 ;
            RECT 10.960 2.605 11.120 3.205 ;
            RECT 10.960 2.605 11.120 3.780 ;
            RECT 11.920 2.605 12.080 3.205 ;
            RECT 11.920 2.605 12.080 3.780 ;
            RECT 12.880 2.605 13.040 3.205 ;
            RECT 12.815 2.630 13.105 2.840 ;
            RECT 13.840 2.605 14.000 3.205 ;
            RECT 13.840 2.605 14.000 3.780 ;
            RECT 14.800 2.605 14.960 3.205 ;
            RECT 14.735 2.630 15.025 2.840 ;
            RECT 15.760 2.605 15.920 3.205 ;
            RECT 15.760 2.605 15.920 3.780 ;
            RECT 0.815 1.405 8.305 1.615 ;
            RECT 0.335 1.015 3.025 1.225 ;
            RECT 9.935 1.795 15.505 2.005 ;
            RECT 11.855 1.405 14.545 1.615 ;
            RECT 2.255 2.185 4.465 2.395 ;
            RECT 3.215 1.015 13.585 1.225 ;
            RECT 1.775 1.795 9.745 2.005 ;
            RECT 14.735 1.000 15.985 1.210 ;
        LAYER Metal2 ;
            RECT 0.335 0.590 0.625 0.790 ;
            RECT 0.335 2.635 0.625 2.835 ;
            RECT 0.335 1.020 0.625 1.220 ;
            RECT 0.380 0.590 0.580 2.835 ;
            RECT 3.215 0.590 3.505 0.790 ;
            RECT 3.215 2.635 3.505 2.835 ;
            RECT 3.215 1.020 3.505 1.220 ;
            RECT 3.260 0.590 3.460 2.835 ;
            RECT 6.095 0.590 6.385 0.790 ;
            RECT 6.095 2.635 6.385 2.835 ;
            RECT 6.095 1.800 6.385 2.000 ;
            RECT 6.140 0.590 6.340 2.835 ;
            RECT 7.055 2.635 7.345 2.835 ;
            RECT 7.055 1.410 7.345 1.610 ;
            RECT 7.100 1.410 7.300 2.835 ;
            RECT 8.015 0.590 8.305 0.790 ;
            RECT 8.015 1.410 8.305 1.610 ;
            RECT 8.060 0.590 8.260 1.610 ;
            RECT 9.935 2.635 10.225 2.835 ;
            RECT 9.935 1.800 10.225 2.000 ;
            RECT 9.980 1.800 10.180 2.835 ;
            RECT 10.895 0.590 11.185 0.790 ;
            RECT 10.895 1.800 11.185 2.000 ;
            RECT 10.940 0.590 11.140 2.000 ;
            RECT 11.855 0.590 12.145 0.790 ;
            RECT 11.855 1.410 12.145 1.610 ;
            RECT 11.900 0.590 12.100 1.610 ;
            RECT 12.815 2.635 13.105 2.835 ;
            RECT 12.815 1.410 13.105 1.610 ;
            RECT 12.860 1.410 13.060 2.835 ;
    END
END cmos_clkmux2
END LIBRARY
