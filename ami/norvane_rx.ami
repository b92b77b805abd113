(norvane_rx
    (Description "norvane receiver sampling and phase loop at 16 Gb/s. The input waveform is the single-ended voltage at the slicer input (sin, after rxfe), in volts against ground, and the slicers compare it with vref. The receiver has no equaliser, so AMI_Init returns the impulse response unchanged and AMI_GetWave returns the waveform unchanged with the data sampling instants in clock_times. The interpolator code maps uniformly to phase: 64 codes span one 125 ps clock period (2 UI), and D0 samples at code0_ps + code x 125/64 ps, E0, D1 and E1 a quarter, a half and three quarters of a period later.")
    (Reserved_Parameters
        (AMI_Version (Usage Info) (Type String) (Value "7.1"))
        (Init_Returns_Impulse (Usage Info) (Type Boolean) (Value True))
        (GetWave_Exists (Usage Info) (Type Boolean) (Value True))
        (Max_Init_Aggressors (Usage Info) (Type Integer) (Value 0))
        (Ignore_Bits (Usage Info) (Type Integer) (Value 16384)
            (Description "1024 core words, enough for acquisition from the mirror phase with one quarter turn"))
        (Modulation (Usage Info) (Type String) (Value "NRZ"))
    )
    (Model_Specific
        (start_code (Usage In) (Type Integer) (Range 0 0 63)
            (Description "CONTROL[13:8], the code the loop is loaded with"))
        (kp (Usage In) (Type Integer) (Range 4 4 12)
            (Description "CONTROL[3:0], proportional gain 2^-kp codes a vote, clamped as the register stores it"))
        (ki (Usage In) (Type Integer) (Range 8 8 12)
            (Description "CONTROL[7:4], integral gain 2^-ki of the proportional gain; kp + ki above 16 takes ki down first"))
        (vref (Usage In) (Type Float) (Range 0.35 0.0 0.735)
            (Description "slicer reference in volts, the bench source in the lane; every slicer compares sin with it"))
        (code0_ps (Usage In) (Type Float) (Range 0.0 0.0 124.99)
            (Description "D0 sampling instant at code 0 in ps after the first input sample, within one clock period"))
        (latency_words (Usage In) (Type Integer) (Range 12 2 64)
            (Description "core words from sampling a word to the code it causes reaching the interpolator, the loop filter's step word included"))
        (mirror (Usage In) (Type Boolean) (Format Value True)
            (Description "quarter turn of the mirror detector in ACQUIRE, as the RTL does"))
    )
)
