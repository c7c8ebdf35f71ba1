"""acasampleclock: measurement code, the ISF budget and the bench drivers' shared helpers."""
