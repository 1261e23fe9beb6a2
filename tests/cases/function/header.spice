* hand header: ideal elements need no models
.temp 25
