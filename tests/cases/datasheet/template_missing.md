# Test sheet

The error at 130 °C is {{figure fentherm trim tt error_t130_degc}} °C.
