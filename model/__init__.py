# sicflicker behavioural model
