* no models: the broken deck needs none
