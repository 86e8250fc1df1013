* frame_blank14_pair frame test array
*
* Two knit_blank14 frame-only slices side by side. Abutment joins their
* VCC and VEE rails and their VBT tracks. The slices hold no device, so
* the array is its ports alone.

.subckt frame_blank14_pair VCC VEE VBT
.ends frame_blank14_pair
