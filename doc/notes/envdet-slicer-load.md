# envdet: unequal slicer load on the peak holds

Once the real slicer loaded the holds, the held difference with no input read 3.55 mV at tt and 4.19 mV at ss_hot (envdet bench), against near zero with the equal 30 fF stand-ins. The slicer sets its threshold with extra gate width on PEAKP (XM5 and XM6, 15.2 um by 0.5 um), so PEAKP carries more capacitance than PEAKN. A follower hold with no sink settles as UT ln(t/C), so the heavier hold ends lower.

PEAKN now has 24 fF more hold capacitance (XC11 16.8 um against 16.3 um). A hand transient gave -0.35, 0.09, -0.84 and 0.23 mV in the second period at ss_hot, tt, ss_cold and ff_cold. A dummy gate on PEAKN inside the slicer would track better and would let the holds stay equal.
