VERSION 5.8 ; 
MACRO lowpass1 ; 
    CLASS BLOCK  ;
    ORIGIN 0.000 0.000 ;
    SIZE 181.020 BY 105.170 ;
    PIN VDD 
        DIRECTION INOUT ; 
        USE POWER ; 
        PORT 
            LAYER Metal3 ;
                RECT 15.015 37.980 150.965 38.380 ; 
        END 
    END VDD 
    PIN VSS 
        DIRECTION INOUT ; 
        USE GROUND ; 
        PORT 
            LAYER Metal3 ;
                RECT 0.555 34.780 170.685 35.180 ; 
        END 
    END VSS 
    PIN IIN 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER Metal3 ;
                RECT 18.745 37.180 95.545 37.580 ; 
        END 
    END IIN 
    PIN IOUT 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER Metal3 ;
                RECT 31.695 26.780 33.695 27.180 ; 
        END 
    END IOUT 
    PIN IF1 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER Metal3 ;
                RECT 9.475 38.780 175.275 39.180 ; 
        END 
    END IF1 
    PIN IF2 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER Metal3 ;
                RECT 23.055 27.580 161.695 27.980 ; 
        END 
    END IF2 
    PIN IF3 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER Metal3 ;
                RECT 50.405 40.380 97.975 40.780 ; 
        END 
    END IF3 
    OBS 
        LAYER Metal1 ;
            RECT 3.190 9.770 3.590 10.170 ; 
            RECT 1.600 0.765 1.800 9.525 ; 
            RECT 4.980 0.765 5.180 9.525 ; 
            RECT 1.500 4.945 1.900 5.345 ; 
            RECT 4.880 4.945 5.280 5.345 ; 
            RECT 0.600 0.800 0.800 9.560 ; 
            RECT 0.500 4.945 0.900 5.345 ; 
            RECT 9.770 9.770 10.170 10.170 ; 
            RECT 8.180 0.765 8.380 9.525 ; 
            RECT 11.560 0.765 11.760 9.525 ; 
            RECT 8.080 4.945 8.480 5.345 ; 
            RECT 11.460 4.945 11.860 5.345 ; 
            RECT 7.180 0.800 7.380 9.560 ; 
            RECT 7.080 4.945 7.480 5.345 ; 
            RECT 18.690 11.980 19.090 12.380 ; 
            RECT 17.100 2.975 17.300 11.735 ; 
            RECT 20.480 2.975 20.680 11.735 ; 
            RECT 17.000 7.155 17.400 7.555 ; 
            RECT 20.380 7.155 20.780 7.555 ; 
            RECT 16.100 3.010 16.300 11.770 ; 
            RECT 16.000 7.155 16.400 7.555 ; 
            RECT 16.200 7.255 17.200 7.455 ; 
            RECT 15.060 2.670 15.260 12.110 ; 
            RECT 14.960 7.155 15.360 7.555 ; 
            RECT 29.950 11.980 30.350 12.380 ; 
            RECT 28.360 2.975 28.560 11.735 ; 
            RECT 31.740 2.975 31.940 11.735 ; 
            RECT 28.260 7.155 28.660 7.555 ; 
            RECT 31.640 7.155 32.040 7.555 ; 
            RECT 27.360 3.010 27.560 11.770 ; 
            RECT 27.260 7.155 27.660 7.555 ; 
            RECT 27.460 7.255 28.460 7.455 ; 
            RECT 26.320 2.670 26.520 12.110 ; 
            RECT 26.220 7.155 26.620 7.555 ; 
            RECT 44.710 3.980 45.110 4.380 ; 
            RECT 39.620 3.055 39.820 3.655 ; 
            RECT 50.000 3.055 50.200 3.655 ; 
            RECT 39.520 3.155 39.920 3.555 ; 
            RECT 49.900 3.155 50.300 3.555 ; 
            RECT 38.620 2.920 38.820 3.860 ; 
            RECT 38.520 3.155 38.920 3.555 ; 
            RECT 38.720 3.255 39.720 3.455 ; 
            RECT 37.580 2.580 37.780 4.200 ; 
            RECT 37.480 3.155 37.880 3.555 ; 
            RECT 62.970 3.980 63.370 4.380 ; 
            RECT 57.880 3.055 58.080 3.655 ; 
            RECT 68.260 3.055 68.460 3.655 ; 
            RECT 57.780 3.155 58.180 3.555 ; 
            RECT 68.160 3.155 68.560 3.555 ; 
            RECT 56.880 2.920 57.080 3.860 ; 
            RECT 56.780 3.155 57.180 3.555 ; 
            RECT 56.980 3.255 57.980 3.455 ; 
            RECT 55.840 2.580 56.040 4.200 ; 
            RECT 55.740 3.155 56.140 3.555 ; 
            RECT 76.890 1.170 77.290 1.570 ; 
            RECT 73.800 0.715 74.000 0.975 ; 
            RECT 80.180 0.715 80.380 0.975 ; 
            RECT 73.700 0.590 74.100 0.990 ; 
            RECT 80.080 0.590 80.480 0.990 ; 
            RECT 72.800 0.780 73.000 1.380 ; 
            RECT 72.700 0.590 73.100 0.990 ; 
            RECT 86.470 1.170 86.870 1.570 ; 
            RECT 83.380 0.715 83.580 0.975 ; 
            RECT 89.760 0.715 89.960 0.975 ; 
            RECT 83.280 0.590 83.680 0.990 ; 
            RECT 89.660 0.590 90.060 0.990 ; 
            RECT 82.380 0.780 82.580 1.380 ; 
            RECT 82.280 0.590 82.680 0.990 ; 
            RECT 96.890 22.980 97.290 23.380 ; 
            RECT 95.300 3.035 95.500 22.675 ; 
            RECT 98.680 3.035 98.880 22.675 ; 
            RECT 95.200 12.655 95.600 13.055 ; 
            RECT 98.580 12.655 98.980 13.055 ; 
            RECT 94.300 3.070 94.500 22.710 ; 
            RECT 94.200 12.655 94.600 13.055 ; 
            RECT 94.400 12.755 95.400 12.955 ; 
            RECT 93.260 2.560 93.460 23.220 ; 
            RECT 93.160 12.655 93.560 13.055 ; 
            RECT 108.150 22.980 108.550 23.380 ; 
            RECT 106.560 3.035 106.760 22.675 ; 
            RECT 109.940 3.035 110.140 22.675 ; 
            RECT 106.460 12.655 106.860 13.055 ; 
            RECT 109.840 12.655 110.240 13.055 ; 
            RECT 105.560 3.070 105.760 22.710 ; 
            RECT 105.460 12.655 105.860 13.055 ; 
            RECT 105.660 12.755 106.660 12.955 ; 
            RECT 104.520 2.560 104.720 23.220 ; 
            RECT 104.420 12.655 104.820 13.055 ; 
            RECT 119.410 22.980 119.810 23.380 ; 
            RECT 117.820 3.035 118.020 22.675 ; 
            RECT 121.200 3.035 121.400 22.675 ; 
            RECT 117.720 12.655 118.120 13.055 ; 
            RECT 121.100 12.655 121.500 13.055 ; 
            RECT 116.820 3.070 117.020 22.710 ; 
            RECT 116.720 12.655 117.120 13.055 ; 
            RECT 116.920 12.755 117.920 12.955 ; 
            RECT 115.780 2.560 115.980 23.220 ; 
            RECT 115.680 12.655 116.080 13.055 ; 
            RECT 130.670 22.980 131.070 23.380 ; 
            RECT 129.080 3.035 129.280 22.675 ; 
            RECT 132.460 3.035 132.660 22.675 ; 
            RECT 128.980 12.655 129.380 13.055 ; 
            RECT 132.360 12.655 132.760 13.055 ; 
            RECT 128.080 3.070 128.280 22.710 ; 
            RECT 127.980 12.655 128.380 13.055 ; 
            RECT 128.180 12.755 129.180 12.955 ; 
            RECT 127.040 2.560 127.240 23.220 ; 
            RECT 126.940 12.655 127.340 13.055 ; 
            RECT 145.430 3.480 145.830 3.880 ; 
            RECT 140.340 2.975 140.540 3.235 ; 
            RECT 150.720 2.975 150.920 3.235 ; 
            RECT 140.240 2.900 140.640 3.300 ; 
            RECT 150.620 2.900 151.020 3.300 ; 
            RECT 139.340 2.990 139.540 3.590 ; 
            RECT 139.240 2.900 139.640 3.300 ; 
            RECT 139.440 3.000 140.440 3.200 ; 
            RECT 138.300 2.650 138.500 3.930 ; 
            RECT 138.200 2.900 138.600 3.300 ; 
            RECT 161.350 1.170 161.750 1.570 ; 
            RECT 156.260 0.715 156.460 0.975 ; 
            RECT 166.640 0.715 166.840 0.975 ; 
            RECT 156.160 0.590 156.560 0.990 ; 
            RECT 166.540 0.590 166.940 0.990 ; 
            RECT 155.260 0.780 155.460 1.380 ; 
            RECT 155.160 0.590 155.560 0.990 ; 
            RECT 174.930 1.170 175.330 1.570 ; 
            RECT 169.840 0.715 170.040 0.975 ; 
            RECT 180.220 0.715 180.420 0.975 ; 
            RECT 169.740 0.590 170.140 0.990 ; 
            RECT 180.120 0.590 180.520 0.990 ; 
            RECT 168.840 0.780 169.040 1.380 ; 
            RECT 168.740 0.590 169.140 0.990 ; 
            RECT 9.420 42.280 9.820 42.680 ; 
            RECT 4.330 42.875 4.530 43.135 ; 
            RECT 14.710 42.875 14.910 43.135 ; 
            RECT 4.230 42.860 4.630 43.260 ; 
            RECT 14.610 42.860 15.010 43.260 ; 
            RECT 3.330 42.470 3.530 43.070 ; 
            RECT 3.230 42.860 3.630 43.260 ; 
            RECT 23.000 42.280 23.400 42.680 ; 
            RECT 17.910 42.875 18.110 43.135 ; 
            RECT 28.290 42.875 28.490 43.135 ; 
            RECT 17.810 42.860 18.210 43.260 ; 
            RECT 28.190 42.860 28.590 43.260 ; 
            RECT 16.910 42.470 17.110 43.070 ; 
            RECT 16.810 42.860 17.210 43.260 ; 
            RECT 36.580 42.280 36.980 42.680 ; 
            RECT 31.490 42.875 31.690 43.135 ; 
            RECT 41.870 42.875 42.070 43.135 ; 
            RECT 31.390 42.860 31.790 43.260 ; 
            RECT 41.770 42.860 42.170 43.260 ; 
            RECT 30.490 42.470 30.690 43.070 ; 
            RECT 30.390 42.860 30.790 43.260 ; 
            RECT 50.350 42.280 50.750 42.680 ; 
            RECT 45.260 42.975 45.460 46.635 ; 
            RECT 55.640 42.975 55.840 46.635 ; 
            RECT 45.160 44.605 45.560 45.005 ; 
            RECT 55.540 44.605 55.940 45.005 ; 
            RECT 44.260 42.940 44.460 46.600 ; 
            RECT 44.160 44.605 44.560 45.005 ; 
            RECT 64.380 42.280 64.780 42.680 ; 
            RECT 59.290 42.975 59.490 46.635 ; 
            RECT 69.670 42.975 69.870 46.635 ; 
            RECT 59.190 44.605 59.590 45.005 ; 
            RECT 69.570 44.605 69.970 45.005 ; 
            RECT 58.290 42.940 58.490 46.600 ; 
            RECT 58.190 44.605 58.590 45.005 ; 
            RECT 78.410 42.280 78.810 42.680 ; 
            RECT 73.320 42.975 73.520 46.635 ; 
            RECT 83.700 42.975 83.900 46.635 ; 
            RECT 73.220 44.605 73.620 45.005 ; 
            RECT 83.600 44.605 84.000 45.005 ; 
            RECT 72.320 42.940 72.520 46.600 ; 
            RECT 72.220 44.605 72.620 45.005 ; 
            RECT 92.440 42.280 92.840 42.680 ; 
            RECT 87.350 42.975 87.550 46.635 ; 
            RECT 97.730 42.975 97.930 46.635 ; 
            RECT 87.250 44.605 87.650 45.005 ; 
            RECT 97.630 44.605 98.030 45.005 ; 
            RECT 86.350 42.940 86.550 46.600 ; 
            RECT 86.250 44.605 86.650 45.005 ; 
            RECT 102.470 42.280 102.870 42.680 ; 
            RECT 101.380 42.995 101.580 44.615 ; 
            RECT 103.760 42.995 103.960 44.615 ; 
            RECT 101.280 43.605 101.680 44.005 ; 
            RECT 103.660 43.605 104.060 44.005 ; 
            RECT 100.380 42.790 100.580 44.750 ; 
            RECT 100.280 43.605 100.680 44.005 ; 
            RECT 108.500 42.280 108.900 42.680 ; 
            RECT 107.410 42.995 107.610 44.615 ; 
            RECT 109.790 42.995 109.990 44.615 ; 
            RECT 107.310 43.605 107.710 44.005 ; 
            RECT 109.690 43.605 110.090 44.005 ; 
            RECT 106.410 42.790 106.610 44.750 ; 
            RECT 106.310 43.605 106.710 44.005 ; 
            RECT 170.340 42.710 170.740 43.110 ; 
            RECT 171.340 42.710 171.740 43.110 ; 
        LAYER Metal2 ;
            RECT 170.340 42.710 170.740 43.110 ; 
            RECT 171.340 42.710 171.740 43.110 ; 
            RECT 0.550 5.000 0.850 35.125 ; 
            RECT 3.240 9.825 3.540 28.725 ; 
            RECT 4.930 5.000 5.230 34.325 ; 
            RECT 1.550 5.000 1.850 35.125 ; 
            RECT 7.130 5.000 7.430 35.125 ; 
            RECT 9.820 9.825 10.120 30.325 ; 
            RECT 11.510 5.000 11.810 36.725 ; 
            RECT 8.130 5.000 8.430 35.125 ; 
            RECT 15.010 7.210 15.310 38.325 ; 
            RECT 18.740 12.035 19.040 37.525 ; 
            RECT 20.430 7.210 20.730 37.525 ; 
            RECT 17.050 7.210 17.350 34.325 ; 
            RECT 26.270 7.210 26.570 38.325 ; 
            RECT 30.000 12.035 30.300 31.125 ; 
            RECT 31.690 7.210 31.990 27.125 ; 
            RECT 28.310 7.210 28.610 36.725 ; 
            RECT 37.530 3.210 37.830 38.325 ; 
            RECT 44.760 4.035 45.060 37.525 ; 
            RECT 49.950 3.210 50.250 39.925 ; 
            RECT 39.570 3.210 39.870 28.725 ; 
            RECT 55.790 3.210 56.090 38.325 ; 
            RECT 63.020 4.035 63.320 31.125 ; 
            RECT 68.210 3.210 68.510 31.925 ; 
            RECT 57.830 3.210 58.130 30.325 ; 
            RECT 72.750 0.645 73.050 35.125 ; 
            RECT 76.940 1.225 77.240 39.925 ; 
            RECT 80.130 0.645 80.430 28.725 ; 
            RECT 73.750 0.645 74.050 35.125 ; 
            RECT 82.330 0.645 82.630 35.125 ; 
            RECT 86.520 1.225 86.820 31.925 ; 
            RECT 89.710 0.645 90.010 30.325 ; 
            RECT 83.330 0.645 83.630 35.125 ; 
            RECT 93.210 12.710 93.510 38.325 ; 
            RECT 96.940 23.035 97.240 29.525 ; 
            RECT 98.630 12.710 98.930 32.725 ; 
            RECT 95.250 12.710 95.550 37.525 ; 
            RECT 104.470 12.710 104.770 38.325 ; 
            RECT 108.200 23.035 108.500 29.525 ; 
            RECT 109.890 12.710 110.190 33.525 ; 
            RECT 106.510 12.710 106.810 31.125 ; 
            RECT 115.730 12.710 116.030 38.325 ; 
            RECT 119.460 23.035 119.760 35.925 ; 
            RECT 121.150 12.710 121.450 35.925 ; 
            RECT 117.770 12.710 118.070 32.725 ; 
            RECT 126.990 12.710 127.290 38.325 ; 
            RECT 130.720 23.035 131.020 35.925 ; 
            RECT 132.410 12.710 132.710 38.325 ; 
            RECT 129.030 12.710 129.330 33.525 ; 
            RECT 138.250 2.955 138.550 38.325 ; 
            RECT 145.480 3.535 145.780 35.925 ; 
            RECT 150.670 2.955 150.970 38.325 ; 
            RECT 140.290 2.955 140.590 29.525 ; 
            RECT 155.210 0.645 155.510 35.125 ; 
            RECT 161.400 1.225 161.700 27.925 ; 
            RECT 166.590 0.645 166.890 29.525 ; 
            RECT 156.210 0.645 156.510 35.125 ; 
            RECT 168.790 0.645 169.090 35.125 ; 
            RECT 174.980 1.225 175.280 39.125 ; 
            RECT 180.170 0.645 180.470 31.125 ; 
            RECT 169.790 0.645 170.090 35.125 ; 
            RECT 3.280 34.835 3.580 43.205 ; 
            RECT 9.470 38.835 9.770 42.625 ; 
            RECT 14.660 38.835 14.960 43.205 ; 
            RECT 4.280 34.835 4.580 43.205 ; 
            RECT 16.860 34.835 17.160 43.205 ; 
            RECT 23.050 27.635 23.350 42.625 ; 
            RECT 28.240 37.235 28.540 43.205 ; 
            RECT 17.860 34.835 18.160 43.205 ; 
            RECT 30.440 34.835 30.740 43.205 ; 
            RECT 36.630 27.635 36.930 42.625 ; 
            RECT 41.820 27.635 42.120 43.205 ; 
            RECT 31.440 34.835 31.740 43.205 ; 
            RECT 44.210 38.035 44.510 44.950 ; 
            RECT 50.400 40.435 50.700 42.625 ; 
            RECT 55.590 39.635 55.890 44.950 ; 
            RECT 45.210 38.035 45.510 44.950 ; 
            RECT 58.240 38.035 58.540 44.950 ; 
            RECT 64.430 40.435 64.730 42.625 ; 
            RECT 69.620 31.635 69.920 44.950 ; 
            RECT 59.240 38.035 59.540 44.950 ; 
            RECT 72.270 38.035 72.570 44.950 ; 
            RECT 78.460 40.435 78.760 42.625 ; 
            RECT 83.650 35.635 83.950 44.950 ; 
            RECT 73.270 38.035 73.570 44.950 ; 
            RECT 86.300 38.035 86.600 44.950 ; 
            RECT 92.490 40.435 92.790 42.625 ; 
            RECT 97.680 40.435 97.980 44.950 ; 
            RECT 87.300 38.035 87.600 44.950 ; 
            RECT 100.330 38.035 100.630 43.950 ; 
            RECT 102.520 39.635 102.820 42.625 ; 
            RECT 103.710 38.035 104.010 43.950 ; 
            RECT 101.330 38.035 101.630 43.950 ; 
            RECT 106.360 38.035 106.660 43.950 ; 
            RECT 108.550 31.635 108.850 42.625 ; 
            RECT 109.740 38.035 110.040 43.950 ; 
            RECT 107.360 38.035 107.660 43.950 ; 
            RECT 170.390 34.835 170.690 43.055 ; 
            RECT 171.390 30.835 171.690 43.055 ; 
        LAYER Metal3 ;
            RECT 170.340 42.710 170.740 43.110 ; 
            RECT 171.340 42.710 171.740 43.110 ; 
            RECT 0.555 34.835 0.845 35.125 ; 
            RECT 3.245 28.435 3.535 28.725 ; 
            RECT 4.935 34.035 5.225 34.325 ; 
            RECT 1.555 34.835 1.845 35.125 ; 
            RECT 7.135 34.835 7.425 35.125 ; 
            RECT 9.825 30.035 10.115 30.325 ; 
            RECT 11.515 36.435 11.805 36.725 ; 
            RECT 8.135 34.835 8.425 35.125 ; 
            RECT 15.015 38.035 15.305 38.325 ; 
            RECT 18.745 37.235 19.035 37.525 ; 
            RECT 20.435 37.235 20.725 37.525 ; 
            RECT 17.055 34.035 17.345 34.325 ; 
            RECT 26.275 38.035 26.565 38.325 ; 
            RECT 30.005 30.835 30.295 31.125 ; 
            RECT 31.695 26.835 31.985 27.125 ; 
            RECT 28.315 36.435 28.605 36.725 ; 
            RECT 37.535 38.035 37.825 38.325 ; 
            RECT 44.765 37.235 45.055 37.525 ; 
            RECT 49.955 39.635 50.245 39.925 ; 
            RECT 39.575 28.435 39.865 28.725 ; 
            RECT 55.795 38.035 56.085 38.325 ; 
            RECT 63.025 30.835 63.315 31.125 ; 
            RECT 68.215 31.635 68.505 31.925 ; 
            RECT 57.835 30.035 58.125 30.325 ; 
            RECT 72.755 34.835 73.045 35.125 ; 
            RECT 76.945 39.635 77.235 39.925 ; 
            RECT 80.135 28.435 80.425 28.725 ; 
            RECT 73.755 34.835 74.045 35.125 ; 
            RECT 82.335 34.835 82.625 35.125 ; 
            RECT 86.525 31.635 86.815 31.925 ; 
            RECT 89.715 30.035 90.005 30.325 ; 
            RECT 83.335 34.835 83.625 35.125 ; 
            RECT 93.215 38.035 93.505 38.325 ; 
            RECT 96.945 29.235 97.235 29.525 ; 
            RECT 98.635 32.435 98.925 32.725 ; 
            RECT 95.255 37.235 95.545 37.525 ; 
            RECT 104.475 38.035 104.765 38.325 ; 
            RECT 108.205 29.235 108.495 29.525 ; 
            RECT 109.895 33.235 110.185 33.525 ; 
            RECT 106.515 30.835 106.805 31.125 ; 
            RECT 115.735 38.035 116.025 38.325 ; 
            RECT 119.465 35.635 119.755 35.925 ; 
            RECT 121.155 35.635 121.445 35.925 ; 
            RECT 117.775 32.435 118.065 32.725 ; 
            RECT 126.995 38.035 127.285 38.325 ; 
            RECT 130.725 35.635 131.015 35.925 ; 
            RECT 132.415 38.035 132.705 38.325 ; 
            RECT 129.035 33.235 129.325 33.525 ; 
            RECT 138.255 38.035 138.545 38.325 ; 
            RECT 145.485 35.635 145.775 35.925 ; 
            RECT 150.675 38.035 150.965 38.325 ; 
            RECT 140.295 29.235 140.585 29.525 ; 
            RECT 155.215 34.835 155.505 35.125 ; 
            RECT 161.405 27.635 161.695 27.925 ; 
            RECT 166.595 29.235 166.885 29.525 ; 
            RECT 156.215 34.835 156.505 35.125 ; 
            RECT 168.795 34.835 169.085 35.125 ; 
            RECT 174.985 38.835 175.275 39.125 ; 
            RECT 180.175 30.835 180.465 31.125 ; 
            RECT 169.795 34.835 170.085 35.125 ; 
            RECT 3.285 34.835 3.575 35.125 ; 
            RECT 9.475 38.835 9.765 39.125 ; 
            RECT 14.665 38.835 14.955 39.125 ; 
            RECT 4.285 34.835 4.575 35.125 ; 
            RECT 16.865 34.835 17.155 35.125 ; 
            RECT 23.055 27.635 23.345 27.925 ; 
            RECT 28.245 37.235 28.535 37.525 ; 
            RECT 17.865 34.835 18.155 35.125 ; 
            RECT 30.445 34.835 30.735 35.125 ; 
            RECT 36.635 27.635 36.925 27.925 ; 
            RECT 41.825 27.635 42.115 27.925 ; 
            RECT 31.445 34.835 31.735 35.125 ; 
            RECT 44.215 38.035 44.505 38.325 ; 
            RECT 50.405 40.435 50.695 40.725 ; 
            RECT 55.595 39.635 55.885 39.925 ; 
            RECT 45.215 38.035 45.505 38.325 ; 
            RECT 58.245 38.035 58.535 38.325 ; 
            RECT 64.435 40.435 64.725 40.725 ; 
            RECT 69.625 31.635 69.915 31.925 ; 
            RECT 59.245 38.035 59.535 38.325 ; 
            RECT 72.275 38.035 72.565 38.325 ; 
            RECT 78.465 40.435 78.755 40.725 ; 
            RECT 83.655 35.635 83.945 35.925 ; 
            RECT 73.275 38.035 73.565 38.325 ; 
            RECT 86.305 38.035 86.595 38.325 ; 
            RECT 92.495 40.435 92.785 40.725 ; 
            RECT 97.685 40.435 97.975 40.725 ; 
            RECT 87.305 38.035 87.595 38.325 ; 
            RECT 100.335 38.035 100.625 38.325 ; 
            RECT 102.525 39.635 102.815 39.925 ; 
            RECT 103.715 38.035 104.005 38.325 ; 
            RECT 101.335 38.035 101.625 38.325 ; 
            RECT 106.365 38.035 106.655 38.325 ; 
            RECT 108.555 31.635 108.845 31.925 ; 
            RECT 109.745 38.035 110.035 38.325 ; 
            RECT 107.365 38.035 107.655 38.325 ; 
            RECT 170.395 34.835 170.685 35.125 ; 
            RECT 171.395 30.835 171.685 31.125 ; 
            RECT 3.245 28.380 80.425 28.780 ; 
            RECT 96.945 29.180 166.885 29.580 ; 
            RECT 9.825 29.980 90.005 30.380 ; 
            RECT 30.005 30.780 180.465 31.180 ; 
            RECT 83.655 35.580 145.775 35.980 ; 
            RECT 49.955 39.580 102.815 39.980 ; 
            RECT 68.215 31.580 108.845 31.980 ; 
            RECT 98.635 32.380 118.065 32.780 ; 
            RECT 109.895 33.180 129.325 33.580 ; 
            RECT 4.935 33.980 17.345 34.380 ; 
            RECT 11.515 36.380 28.605 36.780 ; 
        LAYER Metal4 ;
            RECT 170.340 42.710 170.740 43.110 ; 
            RECT 171.340 42.710 171.740 43.110 ; 
        LAYER Metal5 ;
            RECT 112.150 43.470 173.350 104.670 ; 
            RECT 171.230 42.600 171.850 43.220 ; 
            RECT 170.230 42.600 170.850 43.780 ; 
        LAYER TopMetal1 ;
            RECT 113.140 44.460 172.360 103.680 ; 
            RECT 170.720 42.280 172.360 45.280 ; 
    END 
END lowpass1 
END LIBRARY 

