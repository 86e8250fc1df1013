* frame_blank9_7 frame test array
*
* A knit_blank9 and a knit_blank7 frame-only slice side by side. Abutment
* joins their VCC and VEE rails and their VBT tracks. The slices hold no
* device, so the array is its ports alone.

.subckt frame_blank9_7 VCC VEE VBT
.ends frame_blank9_7
