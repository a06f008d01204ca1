| fast | in | fast mode, a higher OTA bias for 10 MS/s |
| pd | in | power-down, no bias current and defined levels everywhere |
