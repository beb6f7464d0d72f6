VERSION 5.8 ; 
MACRO lowpass1 ; 
    CLASS BLOCK  ;
    ORIGIN 0.000 0.000 ;
    SIZE 181.020 BY 101.780 ;
    PIN VDD 
        DIRECTION INOUT ; 
        USE POWER ; 
        PORT 
            LAYER Metal3 ;
                RECT 15.015 38.780 150.965 39.180 ; 
        END 
    END VDD 
    PIN VSS 
        DIRECTION INOUT ; 
        USE GROUND ; 
        PORT 
            LAYER Metal3 ;
                RECT 0.555 37.980 170.085 38.380 ; 
        END 
    END VSS 
    PIN IIN 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER Metal3 ;
                RECT 18.745 26.780 95.545 27.180 ; 
        END 
    END IIN 
    PIN IOUT 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER Metal3 ;
                RECT 31.695 27.580 33.695 27.980 ; 
        END 
    END IOUT 
    PIN IF1 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER Metal3 ;
                RECT 8.695 28.380 175.275 28.780 ; 
        END 
    END IF1 
    PIN IF2 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER Metal3 ;
                RECT 22.275 29.180 161.695 29.580 ; 
        END 
    END IF2 
    PIN IF3 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER Metal3 ;
                RECT 49.625 33.980 97.195 34.380 ; 
        END 
    END IF3 
    OBS 
        LAYER Metal1 ;
            RECT 3.190 9.270 3.590 9.670 ; 
            RECT 1.600 0.855 1.800 8.935 ; 
            RECT 4.980 0.855 5.180 8.935 ; 
            RECT 1.500 4.695 1.900 5.095 ; 
            RECT 4.880 4.695 5.280 5.095 ; 
            RECT 0.600 0.720 0.800 9.140 ; 
            RECT 0.500 4.695 0.900 5.095 ; 
            RECT 9.770 9.270 10.170 9.670 ; 
            RECT 8.180 0.855 8.380 8.935 ; 
            RECT 11.560 0.855 11.760 8.935 ; 
            RECT 8.080 4.695 8.480 5.095 ; 
            RECT 11.460 4.695 11.860 5.095 ; 
            RECT 7.180 0.720 7.380 9.140 ; 
            RECT 7.080 4.695 7.480 5.095 ; 
            RECT 18.690 11.480 19.090 11.880 ; 
            RECT 17.100 3.065 17.300 11.145 ; 
            RECT 20.480 3.065 20.680 11.145 ; 
            RECT 17.000 6.905 17.400 7.305 ; 
            RECT 20.380 6.905 20.780 7.305 ; 
            RECT 16.100 2.930 16.300 11.350 ; 
            RECT 16.000 6.905 16.400 7.305 ; 
            RECT 16.200 7.005 17.200 7.205 ; 
            RECT 15.060 2.590 15.260 11.690 ; 
            RECT 14.960 6.905 15.360 7.305 ; 
            RECT 29.950 11.480 30.350 11.880 ; 
            RECT 28.360 3.065 28.560 11.145 ; 
            RECT 31.740 3.065 31.940 11.145 ; 
            RECT 28.260 6.905 28.660 7.305 ; 
            RECT 31.640 6.905 32.040 7.305 ; 
            RECT 27.360 2.930 27.560 11.350 ; 
            RECT 27.260 6.905 27.660 7.305 ; 
            RECT 27.460 7.005 28.460 7.205 ; 
            RECT 26.320 2.590 26.520 11.690 ; 
            RECT 26.220 6.905 26.620 7.305 ; 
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
            RECT 8.640 42.280 9.040 42.680 ; 
            RECT 3.550 42.875 3.750 43.135 ; 
            RECT 13.930 42.875 14.130 43.135 ; 
            RECT 3.450 42.860 3.850 43.260 ; 
            RECT 13.830 42.860 14.230 43.260 ; 
            RECT 2.550 42.470 2.750 43.070 ; 
            RECT 2.450 42.860 2.850 43.260 ; 
            RECT 22.220 42.280 22.620 42.680 ; 
            RECT 17.130 42.875 17.330 43.135 ; 
            RECT 27.510 42.875 27.710 43.135 ; 
            RECT 17.030 42.860 17.430 43.260 ; 
            RECT 27.410 42.860 27.810 43.260 ; 
            RECT 16.130 42.470 16.330 43.070 ; 
            RECT 16.030 42.860 16.430 43.260 ; 
            RECT 35.800 42.280 36.200 42.680 ; 
            RECT 30.710 42.875 30.910 43.135 ; 
            RECT 41.090 42.875 41.290 43.135 ; 
            RECT 30.610 42.860 31.010 43.260 ; 
            RECT 40.990 42.860 41.390 43.260 ; 
            RECT 29.710 42.470 29.910 43.070 ; 
            RECT 29.610 42.860 30.010 43.260 ; 
            RECT 49.570 42.280 49.970 42.680 ; 
            RECT 44.480 42.975 44.680 46.635 ; 
            RECT 54.860 42.975 55.060 46.635 ; 
            RECT 44.380 44.605 44.780 45.005 ; 
            RECT 54.760 44.605 55.160 45.005 ; 
            RECT 43.480 42.940 43.680 46.600 ; 
            RECT 43.380 44.605 43.780 45.005 ; 
            RECT 63.600 42.280 64.000 42.680 ; 
            RECT 58.510 42.975 58.710 46.635 ; 
            RECT 68.890 42.975 69.090 46.635 ; 
            RECT 58.410 44.605 58.810 45.005 ; 
            RECT 68.790 44.605 69.190 45.005 ; 
            RECT 57.510 42.940 57.710 46.600 ; 
            RECT 57.410 44.605 57.810 45.005 ; 
            RECT 77.630 42.280 78.030 42.680 ; 
            RECT 72.540 42.975 72.740 46.635 ; 
            RECT 82.920 42.975 83.120 46.635 ; 
            RECT 72.440 44.605 72.840 45.005 ; 
            RECT 82.820 44.605 83.220 45.005 ; 
            RECT 71.540 42.940 71.740 46.600 ; 
            RECT 71.440 44.605 71.840 45.005 ; 
            RECT 91.660 42.280 92.060 42.680 ; 
            RECT 86.570 42.975 86.770 46.635 ; 
            RECT 96.950 42.975 97.150 46.635 ; 
            RECT 86.470 44.605 86.870 45.005 ; 
            RECT 96.850 44.605 97.250 45.005 ; 
            RECT 85.570 42.940 85.770 46.600 ; 
            RECT 85.470 44.605 85.870 45.005 ; 
            RECT 101.690 42.280 102.090 42.680 ; 
            RECT 100.600 42.995 100.800 44.615 ; 
            RECT 102.980 42.995 103.180 44.615 ; 
            RECT 100.500 43.605 100.900 44.005 ; 
            RECT 102.880 43.605 103.280 44.005 ; 
            RECT 99.600 42.790 99.800 44.750 ; 
            RECT 99.500 43.605 99.900 44.005 ; 
            RECT 107.720 42.280 108.120 42.680 ; 
            RECT 106.630 42.995 106.830 44.615 ; 
            RECT 109.010 42.995 109.210 44.615 ; 
            RECT 106.530 43.605 106.930 44.005 ; 
            RECT 108.910 43.605 109.310 44.005 ; 
            RECT 105.630 42.790 105.830 44.750 ; 
            RECT 105.530 43.605 105.930 44.005 ; 
            RECT 166.605 42.710 167.005 43.110 ; 
            RECT 167.605 42.710 168.005 43.110 ; 
        LAYER Metal2 ;
            RECT 166.605 42.710 167.005 43.110 ; 
            RECT 167.605 42.710 168.005 43.110 ; 
            RECT 0.550 4.750 0.850 38.325 ; 
            RECT 3.240 9.325 3.540 30.325 ; 
            RECT 4.930 4.750 5.230 37.525 ; 
            RECT 1.550 4.750 1.850 38.325 ; 
            RECT 7.130 4.750 7.430 38.325 ; 
            RECT 9.820 9.325 10.120 31.925 ; 
            RECT 11.510 4.750 11.810 40.725 ; 
            RECT 8.130 4.750 8.430 38.325 ; 
            RECT 15.010 6.960 15.310 39.125 ; 
            RECT 18.740 11.535 19.040 27.125 ; 
            RECT 20.430 6.960 20.730 27.125 ; 
            RECT 17.050 6.960 17.350 37.525 ; 
            RECT 26.270 6.960 26.570 39.125 ; 
            RECT 30.000 11.535 30.300 32.725 ; 
            RECT 31.690 6.960 31.990 27.925 ; 
            RECT 28.310 6.960 28.610 40.725 ; 
            RECT 37.530 3.210 37.830 39.125 ; 
            RECT 44.760 4.035 45.060 27.125 ; 
            RECT 49.950 3.210 50.250 33.525 ; 
            RECT 39.570 3.210 39.870 30.325 ; 
            RECT 55.790 3.210 56.090 39.125 ; 
            RECT 63.020 4.035 63.320 32.725 ; 
            RECT 68.210 3.210 68.510 35.125 ; 
            RECT 57.830 3.210 58.130 31.925 ; 
            RECT 72.750 0.645 73.050 38.325 ; 
            RECT 76.940 1.225 77.240 33.525 ; 
            RECT 80.130 0.645 80.430 30.325 ; 
            RECT 73.750 0.645 74.050 38.325 ; 
            RECT 82.330 0.645 82.630 38.325 ; 
            RECT 86.520 1.225 86.820 35.125 ; 
            RECT 89.710 0.645 90.010 31.925 ; 
            RECT 83.330 0.645 83.630 38.325 ; 
            RECT 93.210 12.710 93.510 39.125 ; 
            RECT 96.940 23.035 97.240 31.125 ; 
            RECT 98.630 12.710 98.930 35.925 ; 
            RECT 95.250 12.710 95.550 27.125 ; 
            RECT 104.470 12.710 104.770 39.125 ; 
            RECT 108.200 23.035 108.500 31.125 ; 
            RECT 109.890 12.710 110.190 36.725 ; 
            RECT 106.510 12.710 106.810 32.725 ; 
            RECT 115.730 12.710 116.030 39.125 ; 
            RECT 119.460 23.035 119.760 39.925 ; 
            RECT 121.150 12.710 121.450 39.925 ; 
            RECT 117.770 12.710 118.070 35.925 ; 
            RECT 126.990 12.710 127.290 39.125 ; 
            RECT 130.720 23.035 131.020 39.925 ; 
            RECT 132.410 12.710 132.710 39.125 ; 
            RECT 129.030 12.710 129.330 36.725 ; 
            RECT 138.250 2.955 138.550 39.125 ; 
            RECT 145.480 3.535 145.780 39.925 ; 
            RECT 150.670 2.955 150.970 39.125 ; 
            RECT 140.290 2.955 140.590 31.125 ; 
            RECT 155.210 0.645 155.510 38.325 ; 
            RECT 161.400 1.225 161.700 29.525 ; 
            RECT 166.590 0.645 166.890 31.125 ; 
            RECT 156.210 0.645 156.510 38.325 ; 
            RECT 168.790 0.645 169.090 38.325 ; 
            RECT 174.980 1.225 175.280 28.725 ; 
            RECT 180.170 0.645 180.470 32.725 ; 
            RECT 169.790 0.645 170.090 38.325 ; 
            RECT 2.500 38.035 2.800 43.205 ; 
            RECT 8.690 28.435 8.990 42.625 ; 
            RECT 13.880 28.435 14.180 43.205 ; 
            RECT 3.500 38.035 3.800 43.205 ; 
            RECT 16.080 38.035 16.380 43.205 ; 
            RECT 22.270 29.235 22.570 42.625 ; 
            RECT 27.460 26.835 27.760 43.205 ; 
            RECT 17.080 38.035 17.380 43.205 ; 
            RECT 29.660 38.035 29.960 43.205 ; 
            RECT 35.850 29.235 36.150 42.625 ; 
            RECT 41.040 29.235 41.340 43.205 ; 
            RECT 30.660 38.035 30.960 43.205 ; 
            RECT 43.430 38.835 43.730 44.950 ; 
            RECT 49.620 34.035 49.920 42.625 ; 
            RECT 54.810 33.235 55.110 44.950 ; 
            RECT 44.430 38.835 44.730 44.950 ; 
            RECT 57.460 38.835 57.760 44.950 ; 
            RECT 63.650 34.035 63.950 42.625 ; 
            RECT 68.840 34.835 69.140 44.950 ; 
            RECT 58.460 38.835 58.760 44.950 ; 
            RECT 71.490 38.835 71.790 44.950 ; 
            RECT 77.680 34.035 77.980 42.625 ; 
            RECT 82.870 39.635 83.170 44.950 ; 
            RECT 72.490 38.835 72.790 44.950 ; 
            RECT 85.520 38.835 85.820 44.950 ; 
            RECT 91.710 34.035 92.010 42.625 ; 
            RECT 96.900 34.035 97.200 44.950 ; 
            RECT 86.520 38.835 86.820 44.950 ; 
            RECT 99.550 38.835 99.850 43.950 ; 
            RECT 101.740 33.235 102.040 42.625 ; 
            RECT 102.930 38.835 103.230 43.950 ; 
            RECT 100.550 38.835 100.850 43.950 ; 
            RECT 105.580 38.835 105.880 43.950 ; 
            RECT 107.770 34.835 108.070 42.625 ; 
            RECT 108.960 38.835 109.260 43.950 ; 
            RECT 106.580 38.835 106.880 43.950 ; 
            RECT 166.655 38.035 166.955 43.055 ; 
            RECT 167.655 32.435 167.955 43.055 ; 
        LAYER Metal3 ;
            RECT 166.605 42.710 167.005 43.110 ; 
            RECT 167.605 42.710 168.005 43.110 ; 
            RECT 0.555 38.035 0.845 38.325 ; 
            RECT 3.245 30.035 3.535 30.325 ; 
            RECT 4.935 37.235 5.225 37.525 ; 
            RECT 1.555 38.035 1.845 38.325 ; 
            RECT 7.135 38.035 7.425 38.325 ; 
            RECT 9.825 31.635 10.115 31.925 ; 
            RECT 11.515 40.435 11.805 40.725 ; 
            RECT 8.135 38.035 8.425 38.325 ; 
            RECT 15.015 38.835 15.305 39.125 ; 
            RECT 18.745 26.835 19.035 27.125 ; 
            RECT 20.435 26.835 20.725 27.125 ; 
            RECT 17.055 37.235 17.345 37.525 ; 
            RECT 26.275 38.835 26.565 39.125 ; 
            RECT 30.005 32.435 30.295 32.725 ; 
            RECT 31.695 27.635 31.985 27.925 ; 
            RECT 28.315 40.435 28.605 40.725 ; 
            RECT 37.535 38.835 37.825 39.125 ; 
            RECT 44.765 26.835 45.055 27.125 ; 
            RECT 49.955 33.235 50.245 33.525 ; 
            RECT 39.575 30.035 39.865 30.325 ; 
            RECT 55.795 38.835 56.085 39.125 ; 
            RECT 63.025 32.435 63.315 32.725 ; 
            RECT 68.215 34.835 68.505 35.125 ; 
            RECT 57.835 31.635 58.125 31.925 ; 
            RECT 72.755 38.035 73.045 38.325 ; 
            RECT 76.945 33.235 77.235 33.525 ; 
            RECT 80.135 30.035 80.425 30.325 ; 
            RECT 73.755 38.035 74.045 38.325 ; 
            RECT 82.335 38.035 82.625 38.325 ; 
            RECT 86.525 34.835 86.815 35.125 ; 
            RECT 89.715 31.635 90.005 31.925 ; 
            RECT 83.335 38.035 83.625 38.325 ; 
            RECT 93.215 38.835 93.505 39.125 ; 
            RECT 96.945 30.835 97.235 31.125 ; 
            RECT 98.635 35.635 98.925 35.925 ; 
            RECT 95.255 26.835 95.545 27.125 ; 
            RECT 104.475 38.835 104.765 39.125 ; 
            RECT 108.205 30.835 108.495 31.125 ; 
            RECT 109.895 36.435 110.185 36.725 ; 
            RECT 106.515 32.435 106.805 32.725 ; 
            RECT 115.735 38.835 116.025 39.125 ; 
            RECT 119.465 39.635 119.755 39.925 ; 
            RECT 121.155 39.635 121.445 39.925 ; 
            RECT 117.775 35.635 118.065 35.925 ; 
            RECT 126.995 38.835 127.285 39.125 ; 
            RECT 130.725 39.635 131.015 39.925 ; 
            RECT 132.415 38.835 132.705 39.125 ; 
            RECT 129.035 36.435 129.325 36.725 ; 
            RECT 138.255 38.835 138.545 39.125 ; 
            RECT 145.485 39.635 145.775 39.925 ; 
            RECT 150.675 38.835 150.965 39.125 ; 
            RECT 140.295 30.835 140.585 31.125 ; 
            RECT 155.215 38.035 155.505 38.325 ; 
            RECT 161.405 29.235 161.695 29.525 ; 
            RECT 166.595 30.835 166.885 31.125 ; 
            RECT 156.215 38.035 156.505 38.325 ; 
            RECT 168.795 38.035 169.085 38.325 ; 
            RECT 174.985 28.435 175.275 28.725 ; 
            RECT 180.175 32.435 180.465 32.725 ; 
            RECT 169.795 38.035 170.085 38.325 ; 
            RECT 2.505 38.035 2.795 38.325 ; 
            RECT 8.695 28.435 8.985 28.725 ; 
            RECT 13.885 28.435 14.175 28.725 ; 
            RECT 3.505 38.035 3.795 38.325 ; 
            RECT 16.085 38.035 16.375 38.325 ; 
            RECT 22.275 29.235 22.565 29.525 ; 
            RECT 27.465 26.835 27.755 27.125 ; 
            RECT 17.085 38.035 17.375 38.325 ; 
            RECT 29.665 38.035 29.955 38.325 ; 
            RECT 35.855 29.235 36.145 29.525 ; 
            RECT 41.045 29.235 41.335 29.525 ; 
            RECT 30.665 38.035 30.955 38.325 ; 
            RECT 43.435 38.835 43.725 39.125 ; 
            RECT 49.625 34.035 49.915 34.325 ; 
            RECT 54.815 33.235 55.105 33.525 ; 
            RECT 44.435 38.835 44.725 39.125 ; 
            RECT 57.465 38.835 57.755 39.125 ; 
            RECT 63.655 34.035 63.945 34.325 ; 
            RECT 68.845 34.835 69.135 35.125 ; 
            RECT 58.465 38.835 58.755 39.125 ; 
            RECT 71.495 38.835 71.785 39.125 ; 
            RECT 77.685 34.035 77.975 34.325 ; 
            RECT 82.875 39.635 83.165 39.925 ; 
            RECT 72.495 38.835 72.785 39.125 ; 
            RECT 85.525 38.835 85.815 39.125 ; 
            RECT 91.715 34.035 92.005 34.325 ; 
            RECT 96.905 34.035 97.195 34.325 ; 
            RECT 86.525 38.835 86.815 39.125 ; 
            RECT 99.555 38.835 99.845 39.125 ; 
            RECT 101.745 33.235 102.035 33.525 ; 
            RECT 102.935 38.835 103.225 39.125 ; 
            RECT 100.555 38.835 100.845 39.125 ; 
            RECT 105.585 38.835 105.875 39.125 ; 
            RECT 107.775 34.835 108.065 35.125 ; 
            RECT 108.965 38.835 109.255 39.125 ; 
            RECT 106.585 38.835 106.875 39.125 ; 
            RECT 166.660 38.035 166.950 38.325 ; 
            RECT 167.660 32.435 167.950 32.725 ; 
            RECT 3.245 29.980 80.425 30.380 ; 
            RECT 96.945 30.780 166.885 31.180 ; 
            RECT 9.825 31.580 90.005 31.980 ; 
            RECT 30.005 32.380 180.465 32.780 ; 
            RECT 82.875 39.580 145.775 39.980 ; 
            RECT 49.955 33.180 102.035 33.580 ; 
            RECT 68.215 34.780 108.065 35.180 ; 
            RECT 98.635 35.580 118.065 35.980 ; 
            RECT 109.895 36.380 129.325 36.780 ; 
            RECT 4.935 37.180 17.345 37.580 ; 
            RECT 11.515 40.380 28.605 40.780 ; 
        LAYER Metal4 ;
            RECT 166.605 42.710 167.005 43.110 ; 
            RECT 167.605 42.710 168.005 43.110 ; 
        LAYER Metal5 ;
            RECT 111.370 43.470 169.180 101.280 ; 
            RECT 167.495 42.600 168.115 43.220 ; 
            RECT 166.495 42.600 167.115 43.780 ; 
        LAYER TopMetal1 ;
            RECT 111.925 44.025 168.625 100.725 ; 
            RECT 166.985 42.280 168.625 44.845 ; 
    END 
END lowpass1 
END LIBRARY 

