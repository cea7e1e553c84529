* differential drive from node drive, 50 ohm a side into inp and inn
Edrive_p drive_p 0 drive 0 0.5
Edrive_n drive_n 0 drive 0 -0.5
Rsource_p drive_p inp 50
Rsource_n drive_n inn 50
