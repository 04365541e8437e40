# rails and wells only, from the frame
