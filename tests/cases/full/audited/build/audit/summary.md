A file beside the corner folders, which the loader passes over.
