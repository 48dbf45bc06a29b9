* no models, the resistive pcd_buf needs none
